# Writes doc/plots/fullscale_step.png from the full-scale bench, run by doc/plots/plots.tcl
set terminal pngcairo size 640,400 font "Sans,10"
set output 'doc/plots/fullscale_step.png'

set xlabel "time from the CODE edge (us)"
set ylabel "OUT (V)"
set xrange [-0.5:8]
set grid
set key center right
set arrow from 0, graph 0 to 0, graph 1 nohead dt 2 lc rgb "#606060"

plot rise using 1:2 with lines lw 2 lc rgb "#1f5fa8" title sprintf("0 to 1023, settled in %s us", settle_rise), \
     fall using 1:2 with lines lw 2 lc rgb "#c0392b" title sprintf("1023 to 0, settled in %s us", settle_fall)
