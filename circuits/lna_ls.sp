* The kit has no inductor model, so Ls is a lumped L with the series R of Q = 10 at
* 2 GHz (14 nH, 17.6 ohm). It lies outside the drawn core.
.subckt lna_ls a b
lmain a mid 14n
rloss mid b 17.6
.ends lna_ls
