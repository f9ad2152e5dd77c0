# WE shorted to ground in the drawn column

## Symptom
The kit's DRC deck found nothing in the first full column, and `signoff extract signoff/column.toml nutsa_column`
reported the ports WE and VSS shorted.

## Cause
The WE line on Metal3 was drawn with its lower edge on the upper edge of the Metal3 twin of the ground rail below
the write driver. Shapes that touch merge into one, so no spacing rule fires and only the comparison sees it.

## Fix
The WE line and its via were moved up, 0.21 um clear of the rail's twin. The column matches its schematic.
