* nutsa_wlwire

* The part of each wordline that no column holds. Every drawn and extracted column carries its own 4.3 um of the
* wordline, 2.2 to 2.8 fF of Metal3 ladder in the extraction of 2026-12-25, so what is left here is the stub from
* the wordline driver's output to the first column's edge, taken as 2 um of Metal3 at the ladder's 0.2 fF/um.
.subckt nutsa_wlwire WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS
XCWL0 WL0 VSS cparasitic c=0.4f
XCWL1 WL1 VSS cparasitic c=0.4f
XCWL2 WL2 VSS cparasitic c=0.4f
XCWL3 WL3 VSS cparasitic c=0.4f
XCWL4 WL4 VSS cparasitic c=0.4f
XCWL5 WL5 VSS cparasitic c=0.4f
XCWL6 WL6 VSS cparasitic c=0.4f
XCWL7 WL7 VSS cparasitic c=0.4f
XCWL8 WL8 VSS cparasitic c=0.4f
XCWL9 WL9 VSS cparasitic c=0.4f
XCWL10 WL10 VSS cparasitic c=0.4f
XCWL11 WL11 VSS cparasitic c=0.4f
XCWL12 WL12 VSS cparasitic c=0.4f
XCWL13 WL13 VSS cparasitic c=0.4f
XCWL14 WL14 VSS cparasitic c=0.4f
XCWL15 WL15 VSS cparasitic c=0.4f
.ends nutsa_wlwire
