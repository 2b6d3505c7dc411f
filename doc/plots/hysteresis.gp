# OUT against a slow triangle at each HYST setting, drawn by gnuplot 6.0 (make plots): gnuplot -c doc/plots/hysteresis.gp TABLE PNG

if (ARGC != 2) {
    print "usage: gnuplot -c doc/plots/hysteresis.gp TABLE PNG"
    exit status 2
}
stats ARG1 using 1 nooutput
if (!exists("STATS_blocks") || STATS_blocks < 4) {
    print sprintf("hysteresis.gp: %s is missing or holds fewer than 4 blocks", ARG1)
    exit status 1
}

set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output ARG2
set title "OUT against a triangle at 0.5 mV/us, tt, 1.8 V, 27 C, fast mode, common mode 0.3 V"
set xlabel "INP - INN - trip point with HYST at 00 (mV)"
set ylabel "OUT (V)"
set xrange [-30:30]
set xtics 10
set yrange [-0.1:1.9]
set grid xtics ytics lc rgb "#d8d8d8"
set key right center

plot ARG1 index 0 using 1:2 with lines lw 2 lc rgb "#7f7f7f" title "HYST 00", \
     ARG1 index 1 using 1:2 with lines lw 2 lc rgb "#1f5fa8" title "HYST 01", \
     ARG1 index 2 using 1:2 with lines lw 2 lc rgb "#27ae60" title "HYST 10", \
     ARG1 index 3 using 1:2 with lines lw 2 lc rgb "#c0392b" title "HYST 11"
