# Phase-step response of the loop bench: transistor run against the loop model
# gnuplot -e "transistor='...'; model='...'; title='...'; output='...'" scripts/plot_step.gp
set terminal pngcairo size 720,420 font ",10" noenhanced
set output output
set title title
set grid
set xlabel "reference cycles after the step"
set ylabel "feedback - reference (ps)"
plot transistor using 0:1 with linespoints pointsize 0.5 title "transistors (schematic, extracted qdiv)", \
     model using 0:1 with linespoints pointsize 0.5 title "model"
