# ==============================================================================
# plot_wake.gp  --  Wake-up at the four corners
# ==============================================================================
# Usage: gnuplot -e "folder='build/signoff/milbo/spec/sequence'; run='CI run of C'" scripts/plot_wake.gp
# Writes doc/wake.png from the sequence tables of one sign-off run.

if (!exists("folder")) folder = "build/signoff/milbo/spec/sequence"
if (!exists("run"))    run    = "sign-off run"

corners = "tt ss_cold ff_cold ff_hot"
table(corner) = sprintf("%s/%s/sequence.dat", folder, corner)

set terminal pngcairo size 800,560 font ",10" noenhanced
set output "doc/wake.png"
set multiplot layout 2,1 title sprintf("Wake-up from EN at 0.1 us (%s)", run)

# Output
set grid
set key bottom right
set xrange [0:4]
set yrange [0:2.3]
set ylabel "VOUT (V)"
set object 1 rect from 0,1.88 to 4,2.12 behind fillcolor rgb "#e8f0e8" fillstyle solid noborder
plot for [corner in corners] table(corner) using ($1*1e6):2 every 10::1 with lines title corner

# Power good
unset object 1
set xlabel "time (us)"
set yrange [-0.1:1.5]
set ylabel "PGOOD (V)"
plot for [corner in corners] table(corner) using ($1*1e6):3 every 10::1 with lines title corner

unset multiplot
