#!/usr/bin/env bash
# Corner header for runs outside signoff
set -euo pipefail
corner=${1:?usage: corner_header.sh CORNER [seed]}
seed=${2:-}
combined=$PDK_ROOT/sky130A/libs.tech/combined

# Name the corners of the limits file and the crossings
case $corner in
  tt)          process=tt; res=typical; cap=typical; vdd=1.8;  temp=27 ;;
  ss_hot)      process=ss; res=high;    cap=high;    vdd=1.71; temp=125 ;;
  ff_cold)     process=ff; res=low;     cap=low;     vdd=1.89; temp=-40 ;;
  ss_cold)     process=ss; res=high;    cap=high;    vdd=1.71; temp=-40 ;;
  ff_hot_low)  process=ff; res=low;     cap=low;     vdd=1.71; temp=125 ;;
  ss_passlow)  process=ss; res=low;     cap=low;     vdd=1.71; temp=125 ;;
  ff_passhigh) process=ff; res=high;    cap=high;    vdd=1.89; temp=-40 ;;
  *) echo "corner_header.sh: unknown corner '$corner'" >&2; exit 2 ;;
esac

mm=0
[ -n "$seed" ] && mm=1
echo "* $corner"
echo ".param MC_MM_SWITCH=$mm"
echo ".param MC_PR_SWITCH=0"
echo ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1"
echo ".include $combined/continuous/parameters_fet_$process.spice"
rp=$res; cp=$cap
[ "$res" = typical ] && rp=nom
[ "$cap" = typical ] && cp=nom
echo ".include $combined/continuous/parameters_res_$rp.spice"
echo ".include $combined/continuous/parameters_cap_$cp.spice"
for f in models_global models_fet models_bjt models_diodes models_resistors models_capacitors; do
  echo ".include $combined/continuous/$f.spice"
done
echo ".include $combined/corners/$process.spice"
echo ".include $combined/corners/$process/specialized_cells.spice"
echo ".include $combined/rescap/res_${res}__cap_${cap}.spice"
echo ".include $combined/rescap/res_${res}__cap_${cap}__lin.spice"
echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
echo ".option seed=${seed:-1}"
echo ".temp $temp"
echo ".param vdd=$vdd"
