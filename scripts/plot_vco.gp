# VCO tuning curves from the vco bench's table (band, vtune_i, frequency)
# gnuplot -e "table='...'; output='...'" scripts/plot_vco.gp
set terminal pngcairo size 720,480 font ",10" noenhanced
set output output
set xlabel "vtune_i (V)"
set ylabel "frequency (GHz)"
set title "Oscillator tuning curves, tt, vtune_p = 0.6 V (schematic, vco bench)"
set key outside right
set grid
set arrow from 0.3, 7.04 to 0.9, 7.04 nohead dashtype 2 linecolor rgb "gray40"
set arrow from 0.3, 7.36 to 0.9, 7.36 nohead dashtype 2 linecolor rgb "gray40"
plot for [band=0:7] table using ($1 == band ? $2 : 1/0):($3/1e9) with linespoints title sprintf("band %d", band)
