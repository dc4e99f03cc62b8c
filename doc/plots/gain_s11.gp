set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output output

band_low = 0.7
band_high = 2.7
set xrange [0.5:3.0]
set xtics 0.5
set mxtics 5
set grid xtics ytics lc rgb "#d8d8d8"
set key bottom left box opaque samplen 2
set style rect fc rgb "#eef3fa" fs solid 1.0 noborder
set object 1 rect from band_low, graph 0 to band_high, graph 1 behind

set multiplot layout 2,1 title run font "sans,9"

# GAIN
set label 1 "0.7 to 2.7 GHz band" at 1.7, graph 0.93 center
set lmargin 9
set ylabel "Gain (dB)"
set format x ""
set yrange [8:20]
set arrow 1 from band_low, 12 to band_high, 12 nohead lc rgb "#c00000" dt 2 lw 1.5
plot gain_hp skip 1 using ($1/1e9):2 with lines lw 2 lc rgb "#1f5fa8" title "High mode", \
     gain_lp skip 1 using ($1/1e9):2 with lines lw 2 lc rgb "#e08000" title "Low-power mode", \
     NaN with lines lc rgb "#c00000" dt 2 lw 1.5 title "12 dB limit, high mode"

# S11
unset arrow 1
unset label 1
set xlabel "Frequency (GHz)"
set format x "%.1f"
set ylabel "S11 (dB)"
set yrange [-30:0]
set key bottom right
set arrow 2 from band_low, -8 to band_high, -8 nohead lc rgb "#c00000" dt 2 lw 1.5
plot s11_hp skip 1 using ($1/1e9):2 with lines lw 2 lc rgb "#1f5fa8" title "High mode", \
     s11_lp skip 1 using ($1/1e9):2 with lines lw 2 lc rgb "#e08000" title "Low-power mode", \
     NaN with lines lc rgb "#c00000" dt 2 lw 1.5 title "-8 dB limit"

unset multiplot
