* Stepped 2 GHz tone from the 50-ohm port, and its measurement. The deck places the LNA,
* supply, mode pin, reference, port and mixer loads. Each step's EMF amplitude is
* sqrt(8 Rs P) for its available power P, and each changes at a zero of the tone.
* Every step is measured over its last nanosecond, after 1 ns of settling (2 ns at -30 and
* at +5 dBm). The top step's nanosecond before its window is the settling check. The top
* lies 6 dB above a P1dB of -1 dBm, so a corner or a faulted circuit with a high P1dB still
* reads its loss 3 dB above it.
* Levels (dBm): -30 -15 -11 -9 -7 -5 -3 -1 +1 +3 +5
venv env 0 pwl(0 0 0.05n 0.02 3n 0.02 3.05n 0.112468 5n 0.112468 5.05n 0.17825 7n 0.17825
+ 7.05n 0.224404 9n 0.224404 9.05n 0.282508 11n 0.282508 11.05n 0.355656 13n 0.355656
+ 13.05n 0.447744 15n 0.447744 15.05n 0.563677 17n 0.563677 17.05n 0.709627 19n 0.709627
+ 19.05n 0.893367 21n 0.893367 21.05n 1.12468 24n 1.12468)
bsrc src 0 v = v(env)*sin(2*3.14159265358979*2e9*time)

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

echo "freq_hz = 2e9" > compress.txt
echo "rs_ohm = 50" >> compress.txt
echo "step = -30 2e-9 3e-9" >> compress.txt
echo "step = -15 4e-9 5e-9" >> compress.txt
echo "step = -11 6e-9 7e-9" >> compress.txt
echo "step = -9 8e-9 9e-9" >> compress.txt
echo "step = -7 10e-9 11e-9" >> compress.txt
echo "step = -5 12e-9 13e-9" >> compress.txt
echo "step = -3 14e-9 15e-9" >> compress.txt
echo "step = -1 16e-9 17e-9" >> compress.txt
echo "step = 1 18e-9 19e-9" >> compress.txt
echo "step = 3 20e-9 21e-9" >> compress.txt
echo "step = 5 23e-9 24e-9" >> compress.txt
echo "check = 22e-9 23e-9" >> compress.txt

save v(outp) v(outn) v(rfin) v(src)
tran 10p 24n 0 10p
linearize v(outp) v(outn) v(rfin) v(src)
let vout = v(outp) - v(outn)
let vpin = v(rfin)
let vsrc = v(src)
wrdata compress_wave.txt vout vpin vsrc
.endc
