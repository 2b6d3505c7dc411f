# Supply current against input, drawn by gnuplot 6.0 (make plots): gnuplot -c doc/plots/supply.gp TABLE PNG

if (ARGC != 2) {
    print "usage: gnuplot -c doc/plots/supply.gp TABLE PNG"
    exit status 2
}
stats ARG1 using 1 nooutput
if (!exists("STATS_records") || STATS_records < 2) {
    print sprintf("supply.gp: %s is missing or holds fewer than 2 points", ARG1)
    exit status 1
}

set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output ARG2

# The low-power axis is the fast one divided by 20, the ratio of the
# modes' bias, so both limits fall on one line.
fast_low = 40
fast_high = 62
set yrange [fast_low:fast_high]
set y2range [fast_low/20.0:fast_high/20.0]
set grid xtics ytics lc rgb "#d8d8d8"
set style line 1 lw 2 pt 7 ps 0.4 lc rgb "#1f5fa8"
set style line 2 lw 2 pt 7 ps 0.4 lc rgb "#c0392b"
set style line 3 lw 1 dt 2 lc rgb "black"

set multiplot title "Supply current against input, tt, 1.8 V, 27 C, common mode 0.3 V"

# whole range
set lmargin at screen 0.10
set rmargin at screen 0.50
set tmargin at screen 0.88
set bmargin at screen 0.14
set xrange [-50:50]
set xtics 25
set xlabel "INP - INN - trip point (mV)"
set ylabel "fast mode (uA)"
set ytics nomirror
unset y2tics
set key bottom left
plot ARG1 using 1:2 axes x1y1 with linespoints ls 1 title "fast mode", \
     ARG1 using 1:3 axes x1y2 with linespoints ls 2 title "low-power mode", \
     60 axes x1y1 with lines ls 3 title "limit, 60 uA and 3 uA"

# around the trip point
set lmargin at screen 0.56
set rmargin at screen 0.90
set xrange [-1:1]
set xtics 0.5
set ylabel ""
set format y ""
set y2tics
set y2label "low-power mode (uA)"
unset key
plot ARG1 using 1:2 axes x1y1 with linespoints ls 1, \
     ARG1 using 1:3 axes x1y2 with linespoints ls 2, \
     60 axes x1y1 with lines ls 3
unset multiplot
