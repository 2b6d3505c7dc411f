# Trip point against trim code, drawn by gnuplot 6.0 (make plots): gnuplot -c doc/plots/trim.gp TABLE PNG

if (ARGC != 2) {
    print "usage: gnuplot -c doc/plots/trim.gp TABLE PNG"
    exit status 2
}
stats ARG1 using 1 nooutput
if (!exists("STATS_records") || STATS_records < 2) {
    print sprintf("trim.gp: %s is missing or holds fewer than 2 points", ARG1)
    exit status 1
}

set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output ARG2
set title "Trip point against trim code, tt, 1.8 V, 27 C, common mode 0.3 V"
set xlabel "trim code (TRIM[4] the sign, TRIM[3:0] the magnitude)" noenhanced
set ylabel "trip point, INP - INN (mV)"
set xrange [-16:16]
set xtics 5
set mxtics 5
set yrange [-30:30]
set ytics 10
set grid xtics ytics lc rgb "#d8d8d8"
set key top left

plot ARG1 using 1:2 with linespoints lw 2 pt 7 ps 0.6 lc rgb "#1f5fa8" title "fast mode", \
     ARG1 using 1:3 with linespoints lw 2 pt 7 ps 0.6 lc rgb "#c0392b" title "low-power mode"
