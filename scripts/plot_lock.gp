# Lock transient of the transistor loop: phase error at the detector and the two tuning voltages
# gnuplot -e "errors='...'; tuning='...'; output='...'" scripts/plot_lock.gp
set terminal pngcairo size 720,600 font ",10" noenhanced
set output output
set multiplot layout 2,1 title "Closed transistor loop at tt from a 200 ps reference phase error (schematic, extracted qdiv, loop_long bench)"
set grid
set xlabel "time (us)"
set ylabel "feedback - reference (ps)"
set yrange [-250:250]
set arrow from graph 0, first 50 to graph 1, first 50 nohead dashtype 2 linecolor rgb "gray40"
set arrow from graph 0, first -50 to graph 1, first -50 nohead dashtype 2 linecolor rgb "gray40"
plot errors using ($1*1e6):2 with linespoints pointsize 0.4 notitle
unset arrow
set autoscale y
set ylabel "voltage (V)"
plot tuning every 50 using ($1*1e6):2 with lines title "vtune_i", \
     tuning every 50 using ($1*1e6):3 with lines title "vtune_p"
unset multiplot
