# Writes doc/plots/transfer.png from the model bench's codes, run by doc/plots/plots.tcl
set terminal pngcairo size 640,400 font "Sans,10"
set output 'doc/plots/transfer.png'

set xlabel "code"
set ylabel "OUT (V)"
set xrange [0:1023]
set xtics 128
set grid
set key top left

plot data using 1:2 with lines lw 2 lc rgb "#1f5fa8" title "model, tt, nominal devices"
