* At every instant of a 50% LO exactly one switch of the pair conducts, so one gate sits at
* the LO high level and the other at vss. The LO high level comes from the bench's own
* source at the corner's supply level, never from the LNA's vdd.
.subckt mixer_load out lo vss
xon don lo out vss sg13_lv_nmos w=5u l=0.13u ng=2
xoff doff vss out vss sg13_lv_nmos w=5u l=0.13u ng=2
xcon don vss cap_cmim w=51.6u l=51.6u    ; 4 pF baseband capacitor
xcoff doff vss cap_cmim w=51.6u l=51.6u

* The off switch's capacitor has no DC path, and at -40 C the operating point then fails
* to converge. 10 Mohm holds it at the output's level, as a running LO would.
rdc doff out 10meg
.ends mixer_load
