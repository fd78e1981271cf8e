#!/bin/sh
# thresholds of one 10 um / 1 um device of each type at the skewed process corners
# usage: sh tests/cases/threshold_skew.sh  (runs in a folder of its own under /tmp)
set -eu
run=$(mktemp -d)
for point in "tt 27" "fs 27" "fs 125" "sf 27" "sf 125"; do
    set -- $point
    cat > "$run/vt.sp" <<DECK
threshold of the thick-oxide devices, $1 at $2 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $1
.temp $2
.option num_threads=1
vgn g 0 1.2
vdn d 0 1.0
xn d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1
vgp gp 0 -1.2
vdp dp 0 -1.0
xp dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1
.control
op
let vtn = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vtp = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[vth]
echo "$1 $2 C: vth_n = \$&vtn vth_p = \$&vtp"
.endc
.end
DECK
    (cd "$run" && ngspice -b vt.sp 2>&1) | grep "vth_n" || { echo "no threshold printed for $1 $2" >&2; exit 1; }
done
rm -rf "$run"
