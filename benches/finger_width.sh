#!/usr/bin/env bash
set -eu
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT must be set}"
models=$PDK_ROOT/sky130A/libs.tech/combined
work=build/finger_width
samples=${1:-30}
mkdir -p "$work"

# KIT HEADER
{
    echo "* tt with device mismatch"
    echo ".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    for part in continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom \
        continuous/models_global continuous/models_fet corners/tt; do
        echo ".include $models/$part.spice"
    done
    echo ".temp 27"
    echo ".param vdd=1.8"
} > "$work/header.spice"

# BENCH
# The same circuit as the diffpair_offset deck, for one pair.
cat > "$work/bench.spice" <<'DECK'
vvdd vdd 0 {vdd}
vvss vss 0 0
vcm cm 0 {vdd/2}
vid id 0 0
ega ga cm id 0 0.5
egb gb cm id 0 -0.5
vda vdd da 0
vdb vdd db 0
itail s vss 20u
xdut da db ga gb s vss diffpair
.control
dc vid -0.05 0.05 0.0001
let imbalance = i(vda) - i(vdb)
meas dc offset when imbalance=0
let offset_mv = 1000 * offset
echo "offset_mv = $&offset_mv"
.endc
.end
DECK

# VARIANTS: fingers per side, finger width, length
for variant in "8 0.5 0.5" "4 1.0 0.5" "2 2.0 0.5" "1 4.0 0.5"; do
    set -- $variant
    {
        echo ".subckt diffpair DA DB GA GB S VSS"
        for finger in $(seq "$1"); do
            echo "XA$finger DA GA S VSS sky130_fd_pr__nfet_01v8 w=$2 l=$3"
            echo "XB$finger DB GB S VSS sky130_fd_pr__nfet_01v8 w=$2 l=$3"
        done
        echo ".ends"
    } > "$work/cell.spice"
    values=""
    for seed in $(seq 1 "$samples"); do
        {
            echo "finger width $2 seed $seed"
            echo ".option seed=$seed"
            cat "$work/header.spice" "$work/cell.spice" "$work/bench.spice"
        } > "$work/run.sp"
        value=$(ngspice -b "$work/run.sp" 2>/dev/null | awk '/^offset_mv =/ {print $3}')
        [ -n "$value" ] || { echo "finger_width: no offset for $variant seed $seed"; exit 1; }
        values="$values $value"
    done
    echo $values | tr ' ' '\n' | awk -v fingers="$1" -v width="$2" -v channel="$3" '
        {sum += $1; squares += $1 * $1; count++}
        END {mean = sum / count; sigma = sqrt((squares - count * mean * mean) / (count - 1));
             printf "%d x %.1f/%.1f um: mean %.2f mV, sigma %.2f mV, |mean| plus 3 sigma %.1f mV\n",
                 fingers, width, channel, mean, sigma, (mean < 0 ? -mean : mean) + 3 * sigma}'
done
