# control pair through lock, from the file dll_lock writes in its run folder
# gnuplot -e "data='RUN/dll_lock_control.txt'; output='doc/plots/dll_lock_tt.png'; corner='tt'" scripts/plot_lock.gp
set terminal pngcairo size 640,360 font ",10"
set output output
set termoption noenhanced
set xlabel "time (us)"
set ylabel "control (V)"
set title sprintf("dll_lock at %s, control pair from power-up (schematic)", corner)
set key bottom right
set grid
plot data using ($1*1e6):2 every 20 with lines title "vcp", \
     data using ($3*1e6):4 every 20 with lines title "vcn"
