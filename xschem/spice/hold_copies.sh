#!/bin/bash
# Generates build/hold_copies/<cell>_<corner>.spice, a DC deck of many
# mismatch copies of the CS hold, and with --run runs it and tabulates the
# results. A study tool, not run by make or CI.
# Usage: xschem/spice/hold_copies.sh hold|ratio|latch_osc corner [copies] [--run|--table]
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
cell=${1:?cell}
corner=${2:?corner}
copies=${3:-400}
run=${4:-}
lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice
deck=$root/build/hold_copies/${cell}_$corner.spice
source=${BIAS_TRIM_NETLIST:-$root/build/netlist/bias_trim.spice}

# CELL
# hold is the mirror diodes, MC0 and the hold of the bias_trim schematic,
# about a fifth of the devices of the reduced latch_osc. ngspice keeps a
# model of its own for every kit instance with mismatch, near 0.8 MB each,
# which rules out 400 copies of the reduced block in 23 GB. ratio splits R
# and holds the drains of MHR and MHN at 0.75 VDD on sources of their own,
# for ln(I(MHR)/I(MHN)) where the release is judged.
hold_cell() {
    local split=$1
    # Fingers are split as the reduced netlist splits them (W per finger,
    # mult and m the count), because the kit scales the corner shift of
    # the threshold with the width of the instance.
    awk '
        function flush() {
            if (line == "") return
            if (match(line, / W=[0-9.]+ nf=[0-9]+/)) {
                split(substr(line, RSTART + 1, RLENGTH - 1), pair, /[ =]/)
                fingers = pair[4]
                width = sprintf("%g", pair[2] / fingers)
                sub(/ W=[0-9.]+ nf=[0-9]+/, " W=" width " nf=1", line)
                sub(/ mult=1 m=1/, " mult=" fingers " m=" fingers, line)
            }
            print line
            line = ""
        }
        /^\+/ {line = line " " substr($0, 2); next}
        {flush(); line = $0}
        END {flush()}
    ' "$source" | awk -v split_drains="$split" '
        /^\.subckt bias_trim/ {
            inside = 1
            print ".subckt hold VDD VSS IREF CS" (split_drains ? " RP RN" : "")
            next
        }
        /^\.subckt inv/ {inside = 0; keep = 1; print; next}
        inside && /^\.ends/ {inside = 0; print; next}
        inside && /^X/ {keep = ($1 ~ /^X(MNR|MN2|MPC|MC0|MHR|MHN|IH|MHC)$/)}
        inside && keep && split_drains && $1 == "XMHR" {$2 = "RP"}
        inside && keep && split_drains && $1 == "XMHN" {$2 = "RN"}
        inside && keep && split_drains && $1 == "XIH" {$4 = "RP"}
        inside && keep {print}
        !inside && keep {print}
        /^\.ends/ {keep = 0}
    '
}

test -s "$source" || { echo "hold_copies: no $source, run make netlist" >&2; exit 1; }
mkdir -p "$root/build/hold_copies"
case $cell in
    hold)
        netlist=$root/build/hold_copies/hold.spice
        hold_cell 0 > "$netlist"
        instance='X$copy VDD 0 IREF$copy CS$copy hold'
        probes='v(x$copy.r)/v(vdd) v(cs$copy) v(x$copy.pc)'
        ;;
    ratio)
        netlist=$root/build/hold_copies/ratio.spice
        hold_cell 1 > "$netlist"
        instance='X$copy VDD 0 IREF$copy CS$copy RP$copy RN$copy hold
VP$copy RP$copy 0 1.215
VN$copy RN$copy 0 1.215'
        probes='ln(-i(vp$copy)/i(vn$copy))'
        ;;
    latch_osc)
        netlist=$root/build/reduced/latch_osc.spice
        # EN low, because the DC point of the running latch does not converge;
        # bias_trim and the hold do not see EN.
        instance='X$copy VDD 0 IREF$copy 0 0 VDD VDD 0 VDD CLK$copy latch_osc'
        probes='v(x$copy.xb_r)/v(vdd) v(x$copy.cs) v(x$copy.xb_pc)'
        ;;
    *) echo "hold_copies: cell is hold, ratio or latch_osc" >&2; exit 1 ;;
esac
test -s "$netlist" || { echo "hold_copies: no $netlist, run make netlist layout reduced" >&2; exit 1; }

# DECK
# Every instance of a kit device takes its own AGAUSS draw with
# mc_mm_switch=1, so each copy carries its own mismatch.
{
    echo "* CS hold at power-up, $copies mismatch copies of $cell, $corner, -40 C, 1.62 V"
    echo ".lib $lib $corner"
    echo ".param mc_mm_switch=1"
    echo ".include ${netlist#$root/}"
    echo ".option temp=-40 seed=1"
    echo "VSUPPLY VDD 0 1.62"
    for ((copy = 1; copy <= copies; copy++)); do
        eval "echo \"$instance\""
        echo "I$copy VDD IREF$copy 2u"
    done
    echo ".control"
    echo "op"
    for ((copy = 1; copy <= copies; copy++)); do
        eval "echo \"print $probes\""
    done
    echo ".endc"
    echo ".end"
} > "$deck"

# RUN
work=$root/build/hold_copies/${cell}_$corner
case $run in
    --run)
        rm -rf "$work"
        mkdir -p "$work"
        (cat "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/spinit"; echo "set num_threads=1") > "$work/.spiceinit"
        sed "s|^\.include build/|.include $root/build/|" "$deck" > "$work/deck.spice"
        cd "$work"
        /usr/bin/time -f "%e s wall, %U s user, %S s system, %M kB" -o time.txt ngspice -b deck.spice > deck.log 2>&1 || true
        ;;
    --table) cd "$work" ;;
    *) exit 0 ;;
esac

# TABLE
if [ "$cell" = ratio ]; then
    awk -v name="$cell $corner" -v copies="$copies" '
        $1 ~ /^ln\(/ && $2 == "=" {value[++count] = $3}
        END {
            if (count != copies) {print "hold_copies: " count + 0 " figures of " copies ", see deck.log" > "/dev/stderr"; exit 1}
            low = 1e9
            for (i = 1; i <= count; i++) {
                if (value[i] < low) low = value[i]
                sum += value[i]; squares += value[i] ^ 2
            }
            mean = sum / count
            spread = sqrt(squares / count - mean ^ 2)
            printf "%s: %d copies, ln(I(MHR)/I(MHN)) at R = 0.75 VDD mean %.3f, sd %.3f, lowest %.3f, margin %.1f sigma\n", \
                name, count, mean, spread, low, mean / spread
        }' deck.log
else
    awk -v name="$cell $corner" -v copies="$copies" '
        $1 ~ /r\)\/v\(vdd\)$/ && $2 == "=" {ratio[++count] = $3}
        END {
            if (count != copies) {print "hold_copies: " count + 0 " figures of " copies ", see deck.log" > "/dev/stderr"; exit 1}
            low = 1e9
            for (i = 1; i <= count; i++) {
                if (ratio[i] < low) low = ratio[i]
                if (ratio[i] < 0.5) held++
                if (ratio[i] < 0.75) below++
                sum += ratio[i]; squares += ratio[i] ^ 2
                bin = int(ratio[i] * 10); if (bin > 9) bin = 9; if (bin < 0) bin = 0; bins[bin]++
            }
            mean = sum / count
            printf "%s: %d copies, %d with R below VDD/2, %d below 0.75 VDD, lowest R/VDD %.3f, mean %.3f, sd %.3f\n", \
                name, count, held + 0, below + 0, low, mean, sqrt(squares / count - mean ^ 2)
            printf "R/VDD by tenths of VDD:"
            for (bin = 0; bin < 10; bin++) printf " %d", bins[bin] + 0
            printf "\n"
        }' deck.log
fi
echo "ngspice: $(cat time.txt)"
