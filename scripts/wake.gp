# ------------------------------------------------------------------------------
# wake.gp: output after enable against the channel always enabled
# ------------------------------------------------------------------------------
set terminal pngcairo size 800,480 font "DejaVu Sans,11"
set output png
set termoption noenhanced
set xlabel "time (us)"
set ylabel "out (V)"
set grid
set key bottom right
set xrange [0:2.45]
set title "Ilmara wake-up from a discharged sleep, en at 0.1 us, step at 2.1 us, tt"
plot sprintf("%s/wake_2us.txt", folder) using ($1 * 1e6):2 with lines linewidth 2 title "woken at 0.1 us", \
     sprintf("%s/wake_ref.txt", folder) using ($1 * 1e6 + 1.8):2 with lines linewidth 1 dashtype 2 title "always enabled, step aligned"
