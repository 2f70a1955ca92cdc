# Writes doc/plots/fullscale_settle.png from the full-scale bench, run by doc/plots/plots.tcl
set terminal pngcairo size 640,400 font "Sans,10"
set output 'doc/plots/fullscale_settle.png'

set xlabel "time from the CODE edge (us)"
set ylabel "OUT - settled level (LSB)"
set xrange [0:5.5]
set yrange [-3:3]
set ytics 0.5
set grid
set key top right opaque

# band of the settling row, and half of it
set object 1 rect from graph 0, first -1 to graph 1, first 1 fc rgb "#e6efe6" fs solid noborder behind
set arrow from graph 0, first 0.5 to graph 1, first 0.5 nohead dt 2 lc rgb "#606060"
set arrow from graph 0, first -0.5 to graph 1, first -0.5 nohead dt 2 lc rgb "#606060"
set arrow from 5, graph 0 to 5, graph 1 nohead lw 1.5 lc rgb "#606060"
set label "limit 5 us" at 4.95, graph 0.06 right textcolor rgb "#404040"
set label "1 LSB band (shaded), 0.5 LSB (dashed)" at 0.1, graph 0.06 left textcolor rgb "#404040"

plot rise using 1:3 with lines lw 2 lc rgb "#1f5fa8" title sprintf("0 to 1023, %s us", settle_rise), \
     fall using 1:3 with lines lw 2 lc rgb "#c0392b" title sprintf("1023 to 0, %s us", settle_fall)
