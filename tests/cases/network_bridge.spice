* network_bridge, an unbalanced bridge whose delta a c d is turned into a star by hand
R1 a c 1k
R2 a d 2k
R3 c b 3k
R4 d b 4k
R5 c d 5k
.end
