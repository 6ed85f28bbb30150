set -euo pipefail
source=$1 init=$(realpath "$2") target=$3 root=$(realpath "$4")

rerun() {
    local name=$1; shift
    rm -rf "$target/$name" && mkdir -p "$target/$name"
    cp "$source/cells.spice" "$target/$name/"
    sed "$@" "$source/run.sp" > "$target/$name/run.sp"
    (cd "$target/$name" && SPICE_USERINIT_DIR=$init stdbuf -oL ngspice -b run.sp > run.log 2>&1)
    if grep -q "Timestep too small\|simulation(s) aborted" "$target/$name/run.log"; then
        echo "tolerance.sh: $target/$name: ngspice stopped" >&2
        exit 1
    fi
    (cd "$root" && SIGNOFF_DIR=$(realpath "$OLDPWD/$target/$name") build/venv/bin/python -m aralia.state standby) \
        > "$target/$name/post.log" 2>&1
}

# OPERATING POINTS
sense=(-e 's/^Vgen2 vdd_gen2 0 {vdd}$/Vgen2 supply_gen2 0 {vdd}\nRsense_gen2 supply_gen2 vdd_gen2 1k/'
       -e 's/^Vgen1 vdd_gen1 0 {vdd}$/Vgen1 supply_gen1 0 {vdd}\nRsense_gen1 supply_gen1 vdd_gen1 1k/')
first=(-e '0,/^op$/s//option gmin=1e-17 abstol=1e-17\nop/'
       -e 's/^tran 10u 10m 0 50u$/option gmin=1e-16 abstol=1e-16\ntran 10u 10m 0 50u/')
rerun lower "${first[@]}" -e 's/^option gmin=1e-17 abstol=1e-17$/option gmin=1e-18 abstol=1e-18/'
rerun sense "${sense[@]}"
rerun sense_lower "${sense[@]}" "${first[@]}" -e 's/^option gmin=1e-17 abstol=1e-17$/option gmin=1e-18 abstol=1e-18/'
rerun sense_abstol "${sense[@]}" "${first[@]}" -e 's/^option gmin=1e-17 abstol=1e-17$/option gmin=1e-17 abstol=1e-18/'
