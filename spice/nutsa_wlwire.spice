* nutsa_wlwire

* The wire of each wordline, 45 um of Metal1 across the array, as the estimate of the plan's budget until the
* column is drawn and extracted. The macro and every bench that drives the wordlines use this one subcircuit, so
* the estimate stands in one place.
.subckt nutsa_wlwire WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS
* each wordline as two halves of the kit's cparasitic, 3.5 fF each, 7 fF in all
XCWL0A WL0 VSS cparasitic c=3.5f
XCWL0B WL0 VSS cparasitic c=3.5f
XCWL1A WL1 VSS cparasitic c=3.5f
XCWL1B WL1 VSS cparasitic c=3.5f
XCWL2A WL2 VSS cparasitic c=3.5f
XCWL2B WL2 VSS cparasitic c=3.5f
XCWL3A WL3 VSS cparasitic c=3.5f
XCWL3B WL3 VSS cparasitic c=3.5f
XCWL4A WL4 VSS cparasitic c=3.5f
XCWL4B WL4 VSS cparasitic c=3.5f
XCWL5A WL5 VSS cparasitic c=3.5f
XCWL5B WL5 VSS cparasitic c=3.5f
XCWL6A WL6 VSS cparasitic c=3.5f
XCWL6B WL6 VSS cparasitic c=3.5f
XCWL7A WL7 VSS cparasitic c=3.5f
XCWL7B WL7 VSS cparasitic c=3.5f
XCWL8A WL8 VSS cparasitic c=3.5f
XCWL8B WL8 VSS cparasitic c=3.5f
XCWL9A WL9 VSS cparasitic c=3.5f
XCWL9B WL9 VSS cparasitic c=3.5f
XCWL10A WL10 VSS cparasitic c=3.5f
XCWL10B WL10 VSS cparasitic c=3.5f
XCWL11A WL11 VSS cparasitic c=3.5f
XCWL11B WL11 VSS cparasitic c=3.5f
XCWL12A WL12 VSS cparasitic c=3.5f
XCWL12B WL12 VSS cparasitic c=3.5f
XCWL13A WL13 VSS cparasitic c=3.5f
XCWL13B WL13 VSS cparasitic c=3.5f
XCWL14A WL14 VSS cparasitic c=3.5f
XCWL14B WL14 VSS cparasitic c=3.5f
XCWL15A WL15 VSS cparasitic c=3.5f
XCWL15B WL15 VSS cparasitic c=3.5f
.ends nutsa_wlwire
