* Output legs at one corner, on the netlists of the driver's schematic
.include corner.inc
.include cells.spice
.include output_leg.sp
.end
