* Three-port RC network, a passive check of kdelta.tcl
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
v3 p3 0 dc 0 ac 0 portnum 3 z0 50
r12 p1 p2 100
r13 p1 p3 200
c1 p2 p3 1p
.control
set num_threads=1
sp dec 2 1e8 1e10
set wr_singlescale
set wr_vecnames
wrdata sparam.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
