# gnuplot -e "folder='build/sweeps/plots'; png='doc/plot_buffer.png'" scripts/plot_buffer.gp
load folder.'/labels.gp'
set terminal pngcairo size 640,420 font "Sans,9"
set output png
set title buffer_title
set xlabel "Time (ns)"
set ylabel "Voltage (V)"
set grid lc rgb "#dddddd"
set key top center horizontal
set offsets 0, 0, 0.2, 0
set bmargin 5
set label 1 buffer_note at screen 0.99, screen 0.02 right font "Sans,7" textcolor rgb "#666666"
plot folder."/buffer.dat" using 1:2 with lines lw 1.5 lc 1 title "out\\_p", \
    "" using 1:3 with lines lw 1.5 lc 3 title "out\\_n"
