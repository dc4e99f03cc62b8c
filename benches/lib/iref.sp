.subckt iref_src iref vdd vss
iref vdd iref dc 50u
rpar iref vss 1meg
.ends iref_src
