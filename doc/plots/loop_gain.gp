# Writes doc/plots/loop_gain.png from the stability bench, run by doc/plots/plots.tcl
set terminal pngcairo size 640,400 font "Sans,10"
set output 'doc/plots/loop_gain.png'

set logscale x
set xrange [1:1e8]
set format x "%.0s%c"
set grid
set multiplot layout 2,1

# gain
set ylabel "gain (dB)"
set format x ""
set key top right
set arrow 1 from graph 0, first 0 to graph 1, first 0 nohead dt 2 lc rgb "#606060"
set lmargin 10
set bmargin 0.5
plot code0 using 1:2 with lines lw 2 lc rgb "#c0392b" title sprintf("code 0, %s MHz, %s deg", ugf0, margin0), \
     code512 using 1:2 with lines lw 2 lc rgb "#1f5fa8" title sprintf("code 512, %s MHz, %s deg", ugf512, margin512), \
     code1023 using 1:2 with lines lw 2 dt 2 lc rgb "#2e8b57" title sprintf("code 1023, %s MHz, %s deg", ugf1023, margin1023)

# phase
unset arrow 1
set format x "%.0s%c"
set xlabel "frequency (Hz)"
set ylabel "phase (deg)"
set yrange [-270:0]
set ytics 45
set tmargin 0.5
set bmargin 3
set arrow 2 from graph 0, first -180 to graph 1, first -180 nohead dt 2 lc rgb "#606060"
plot code0 using 1:3 with lines lw 2 lc rgb "#c0392b" notitle, \
     code512 using 1:3 with lines lw 2 lc rgb "#1f5fa8" notitle, \
     code1023 using 1:3 with lines lw 2 dt 2 lc rgb "#2e8b57" notitle

unset multiplot
