#!/bin/bash
# The power-up case of the start-up bench with EN high, at 1 us and 10 us
# supply ramps, at the five processes, -40, 27 and 125 C, 1.62 and 1.98 V,
# on build/mixed/latch_osc.spice. Prints the lowest CS voltage, the highest
# CS voltage above the supply and the level of the hold gate H at the end.
# Usage: xschem/spice/cs_ramp.sh [workers]
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
netlist=$root/build/mixed/latch_osc.spice
work=$root/build/cs_ramp
workers=${1:-2}
test -s "$netlist" || { echo "cs_ramp: no $netlist, run make mixed" >&2; exit 1; }
rm -rf "$work"
mkdir -p "$work"
(cat "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/spinit"; echo "set num_threads=1") > "$work/.spiceinit"

# DECKS
lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
deck() {
    local process=$1 vdd=$2 temp=$3 ramp=$4 stop=$5 name=$6
    cat > "$work/$name.sp" <<DECK
* CS over a supply ramp with EN high, $process, $vdd V, $temp C, ramp $ramp
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $lib/continuous/parameters_fet_$process.spice
.include $lib/continuous/parameters_res_nom.spice
.include $lib/continuous/parameters_cap_nom.spice
.include $lib/continuous/models_global.spice
.include $lib/continuous/models_fet.spice
.include $lib/continuous/models_bjt.spice
.include $lib/continuous/models_diodes.spice
.include $lib/continuous/models_resistors.spice
.include $lib/continuous/models_capacitors.spice
.include $lib/corners/$process.spice
.include $lib/corners/$process/specialized_cells.spice
.include $lib/rescap/res_typical__cap_typical.spice
.include $lib/rescap/res_typical__cap_typical__lin.spice
.include $netlist
.temp $temp
.param vdd=$vdd iref=2u tramp=$ramp
XDUT VDD 0 IREF EN TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] CLK latch_osc
VSUPPLY VDD 0 pwl(0 0 {tramp} {vdd})
IREF VDD IREF pwl(0 0 {tramp} {iref})
VEN VDD EN 0
VT4 TRIM[4] 0 0
VT3 TRIM[3] 0 pwl(0 0 {tramp} {vdd})
VT2 TRIM[2] 0 pwl(0 0 {tramp} {vdd})
VT1 TRIM[1] 0 0
VT0 TRIM[0] 0 pwl(0 0 {tramp} {vdd})
CLOAD CLK 0 50f
.control
tran 1n $stop
meas tran cs_low min v(xdut.cs)
let cs_above = v(xdut.cs) - v(vdd)
meas tran cs_high max cs_above
meas tran h_end find v(xdut.xb.h) at=$stop
print cs_low cs_high h_end
.endc
.end
DECK
}

# RUNS
for process in tt ss ff sf fs; do
    for temp in -40 27 125; do
        for vdd in 1.62 1.98; do
            deck $process $vdd $temp 1u 3u ${process}_${temp}_${vdd}_1us
            deck $process $vdd $temp 10u 13u ${process}_${temp}_${vdd}_10us
        done
    done
done
cd "$work"
ls *.sp | xargs -P "$workers" -I{} sh -c 'ngspice -b {} > {}.log 2>&1 || true'

# TABLE
echo "| case | lowest CS (V) | highest CS above VDD (V) | H at the end (V) |"
echo "|---|---|---|---|"
status=0
for deck in $(ls *.sp | sort); do
    name=${deck%.sp}
    values=$(awk '/^(cs_low|cs_high|h_end) = / {printf "%s ", $3}' "$deck.log")
    if [ "$(echo $values | wc -w)" -ne 3 ]; then
        echo "cs_ramp: $name printed no figures, see $work/$deck.log" >&2
        status=1
        continue
    fi
    set -- $values
    printf "| %s | %.3f | %.3f | %.3f |\n" "$name" "$1" "$2" "$3"
done
exit $status
