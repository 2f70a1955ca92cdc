# Writes doc/plots/linearity.png from the model bench's codes, run by doc/plots/plots.tcl
set terminal pngcairo size 640,400 font "Sans,10"
set output 'doc/plots/linearity.png'

set xlabel "code"
set ylabel "error (LSB of the end-point line)"
set xrange [0:1023]
set xtics 128
set grid
set key top right

plot data using 1:3 with lines lw 2 lc rgb "#1f5fa8" title "INL", \
     data using 1:4 with lines lw 1 lc rgb "#c0392b" title "DNL"
