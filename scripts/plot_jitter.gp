# Phase noise at 3.6 GHz by source from pllmodel jitter --out
# gnuplot -e "table='...'; columns=N; title='...'; output='...'" scripts/plot_jitter.gp
set terminal pngcairo size 720,480 font ",10" noenhanced
set output output
set logscale x
set format x "%.0e"
set xlabel "offset (Hz)"
set ylabel "phase noise (dBc/Hz)"
set title title
set key outside right autotitle columnhead
set grid
plot for [i=2:columns] table using 1:i with lines linewidth (i == columns ? 2 : 1)
