set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output output

band_low = 0.7
band_high = 2.7
set title run
set xrange [0.5:3.0]
set xtics 0.5
set mxtics 5
set yrange [0:7]
set xlabel "Frequency (GHz)"
set ylabel "Noise figure (dB)"
set grid xtics ytics lc rgb "#d8d8d8"
set key bottom right box opaque samplen 2
set style rect fc rgb "#eef3fa" fs solid 1.0 noborder
set object 1 rect from band_low, graph 0 to band_high, graph 1 behind

# LIMITS AT 2 GHZ
set arrow 1 from 1.85, 4.0 to 2.15, 4.0 nohead lc rgb "#1f5fa8" lw 3
set arrow 2 from 1.85, 5.5 to 2.15, 5.5 nohead lc rgb "#e08000" lw 3
set label 1 "High-mode limit, 4.0 dB at 2 GHz" at 1.8, 4.0 right tc rgb "#1f5fa8"
set label 2 "Low-power limit, 5.5 dB at 2 GHz" at 1.8, 5.5 right tc rgb "#e08000"
set label 3 "0.7 to 2.7 GHz band" at 1.7, graph 0.95 center

plot nf_hp skip 1 using ($1/1e9):2 with linespoints lw 2 pt 7 ps 0.5 lc rgb "#1f5fa8" title "High mode", \
     nf_lp skip 1 using ($1/1e9):2 with linespoints lw 2 pt 7 ps 0.5 lc rgb "#e08000" title "Low-power mode"
