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

set terminal pngcairo size 640,560 font "DejaVu Sans,10"
set output ARG2

# One row of panels a mode, each on its own current axis: the whole input
# range on the left and the trip point on the right.
set grid xtics ytics lc rgb "#d8d8d8"
set style line 1 lw 2 pt 7 ps 0.4 lc rgb "#1f5fa8"
set style line 2 lw 2 pt 7 ps 0.4 lc rgb "#c0392b"
set style line 3 lw 1 dt 2 lc rgb "black"
set ytics nomirror
unset key

set multiplot title "Supply current against input, tt, 1.8 V, 27 C, common mode 0.3 V"

# fast mode
set yrange [40:62]
set tmargin at screen 0.90
set bmargin at screen 0.56
set lmargin at screen 0.12
set rmargin at screen 0.52
set xrange [-50:50]
set xtics 25
set format x ""
set xlabel ""
set ylabel "fast mode (uA)"
set label 1 "limit 60 uA" at graph 0.03, first 58.8 front
plot ARG1 using 1:2 with linespoints ls 1, 60 with lines ls 3
unset label 1

set lmargin at screen 0.58
set rmargin at screen 0.96
set xrange [-1:1]
set xtics 0.5
set ylabel ""
plot ARG1 using 1:2 with linespoints ls 1, 60 with lines ls 3

# low-power mode
set yrange [2.0:3.1]
set tmargin at screen 0.46
set bmargin at screen 0.12
set lmargin at screen 0.12
set rmargin at screen 0.52
set xrange [-50:50]
set xtics 25
set format x "%g"
set xlabel "INP - INN - trip point (mV)"
set ylabel "low-power mode (uA)"
set label 2 "limit 3 uA" at graph 0.03, first 2.94 front
plot ARG1 using 1:3 with linespoints ls 2, 3 with lines ls 3
unset label 2

set lmargin at screen 0.58
set rmargin at screen 0.96
set xrange [-1:1]
set xtics 0.5
set ylabel ""
plot ARG1 using 1:3 with linespoints ls 2, 3 with lines ls 3
unset multiplot
