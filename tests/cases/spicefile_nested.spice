* spicefile_nested, a top cell that calls its cells before they are defined, over continuation lines
.subckt spicefile_top IN OUT VSS
XA IN mid VSS spicefile_stage
XB mid
+ OUT VSS spicefile_stage
RLOAD OUT VSS 1k
.ends spicefile_top

.subckt spicefile_stage A Y VSS
XU Y A inner VSS spicefile_unit
XR A inner VSS rppd w=1u l=5u b=0
.ends spicefile_stage

* the device, with a comment between the card and its continuation
.subckt spicefile_unit D G S B
XM D G S B sg13_lv_nmos w=1u
* one finger
+ l=0.13u ng=1 ; at the least length
CGATE G 0 1f
.ends spicefile_unit
.end
