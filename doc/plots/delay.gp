# Delay against overdrive, drawn by gnuplot 6.0 (make plots): gnuplot -c doc/plots/delay.gp TABLE PNG

if (ARGC != 2) {
    print "usage: gnuplot -c doc/plots/delay.gp TABLE PNG"
    exit status 2
}
stats ARG1 using 1 nooutput
if (!exists("STATS_records") || STATS_records < 2) {
    print sprintf("delay.gp: %s is missing or holds fewer than 2 points", ARG1)
    exit status 1
}

set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output ARG2
set title "Delay against overdrive, tt, 1.8 V, 27 C, common mode 0.3 V"
set xlabel "overdrive (mV), from 100 mV on the other side"
set ylabel "delay, worse of both edges (ns)"
set logscale xy
set xrange [0.3:130]
set yrange [10:20000]
set format y "%.0f"
set grid xtics ytics mytics lc rgb "#d8d8d8"
set key top right

# limits at 20 mV overdrive
$limits << EOD
20 80
20 3000
EOD

plot ARG1 using 1:4 with linespoints lw 2 pt 7 ps 0.7 lc rgb "#1f5fa8" title "fast mode", \
     ARG1 using 1:7 with linespoints lw 2 pt 7 ps 0.7 lc rgb "#c0392b" title "low-power mode", \
     $limits using 1:2 with points pt 2 ps 1.5 lw 2 lc rgb "black" title "limits at 20 mV"
