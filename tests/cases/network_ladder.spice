* network_ladder, plain resistors from 0.5 ohm to 1 Mohm for the ngspice comparison
R1 a n1 10
R2 n1 n2 2.2k
R3 n2 b 470
R4 a n3 1meg
R5 n3 n2 33k
R6 n1 n3 0.5
R7 n3 n4 680
R8 n4 b 15k
R9 n2 n4 100k
R10 n1 n4 4.7k
R11 a b 120k
R12 n4 n5 1k
R13 n5 n6 1k
R14 n6 n7 820
