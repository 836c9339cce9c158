#!/bin/bash
# Block benches at the crossed corners, two ngspice runs at a time, then their figures.
set -u
out=${1:-build/crossed/runs}
config=benches/crossed/gyra_crossed.toml
supply_corners="ss_cold_vddd_high ff_hot_low ff_cold_high ss_cold_rc_low ss_hot_rc_low ff_split_rc_high"
skew_corners="sf_hot_low fs_hot_low sf_split fs_split"

mkdir -p "$out"

# run list
runs() {
    for corner in $supply_corners; do
        echo "bias_dc $corner --schematic --at rng=0,1"
        echo "cell_ac $corner --schematic --at rng=0,1"
        echo "drv_tran $corner"
    done
    for corner in $skew_corners; do
        echo "drv_tran $corner"
    done
}

run_one() {
    bench=$1 corner=$2
    shift 2
    rm -rf "$out/$bench/$corner"
    if signoff sim "$config" "$bench" --corner "$corner" "$@" --out "$out/$bench/$corner" > "$out/$bench.$corner.log" 2>&1; then
        echo "done $bench $corner"
    else
        echo "FAILED $bench $corner (see $out/$bench.$corner.log)"
        return 1
    fi
}
export -f run_one
export config out

status=0
runs | xargs -P 2 -L 1 bash -c 'run_one "$@"' run_one || status=1

# figures
bias_figures="irep_err_pct vcs_margin_mv bias_power_uw rng_settle_ns"
cell_figures="vx vcs vbc src_margin_mv casc_margin_dyn_mv sw_margin_dyn_mv vth_sw z_switched_kohm"
drv_figures="t_delay_rise_ns t_delay_spread_ps v_cross_frac t_edge_ps x_dip_mv x_rise_mv drv_power_uw hold_glitch_mv"

table() {
    bench=$1 figures=$2
    echo "== $bench"
    echo "run $figures"
    for log in "$out/$bench"/*/spec/"$bench"/*/run.log; do
        [ -e "$log" ] || { echo "no runs of $bench"; status=1; return; }
        row=$(basename "$(dirname "$log")")
        for figure in $figures; do
            value=$(awk -v name="$figure" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$log")
            if [ -z "$value" ]; then
                row="$row missing"
                status=1
            else
                row="$row $(printf '%.4g' "$value")"
            fi
        done
        echo "$row"
    done
}

table bias_dc "$bias_figures"
table cell_ac "$cell_figures"
table drv_tran "$drv_figures"
exit $status
