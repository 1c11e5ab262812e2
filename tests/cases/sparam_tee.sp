T pad of 25, 100 and 10 ohm between two 50 ohm ports
VP1 in 0 dc 0 ac 1 portnum 1 z0 50
VP2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in mid 25
R2 mid 0 100
R3 mid out 10
.control
sp dec 10 10meg 10g
* Name the reference resistance, which wrs2p needs and the sp analysis does not make
let Rbase = 50
wrs2p sparam_tee.s2p
.endc
.end
