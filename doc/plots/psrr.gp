# Writes doc/plots/psrr.png from the supply rejection bench, run by doc/plots/plots.tcl
set terminal pngcairo size 640,400 font "Sans,10"
set output 'doc/plots/psrr.png'

set logscale x
set xrange [1e4:1e6]
set format x "%.0s%c"
set xlabel "frequency (Hz)"
set ylabel "rejection of VDD at OUT (dB)"
set yrange [0:*]
set grid mxtics xtics ytics
set key bottom left opaque

set arrow from graph 0, first 40 to graph 1, first 40 nohead dt 2 lc rgb "#606060"
set arrow from 1e5, graph 0 to 1e5, graph 1 nohead dt 2 lc rgb "#606060"
set label "40 dB at 100 kHz" at 1.1e5, first 42 left textcolor rgb "#404040"

plot code512 using 1:2 with lines lw 2 lc rgb "#1f5fa8" title "code 512", \
     code0 using 1:2 with lines lw 2 lc rgb "#c0392b" title "code 0", \
     code1023 using 1:2 with lines lw 2 dt 2 lc rgb "#2e8b57" title "code 1023"
