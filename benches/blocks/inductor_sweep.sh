#!/usr/bin/env bash
# Active inductor sweep of the TIA
set -euo pipefail
cd "$(dirname "$0")/../.."

# Sweep R_g's length (um of 0.35 um res_high_po) and C_x's side (um), the
# replica's in step (four R_g in series, C_x at half the side)
lengths=${LENGTHS:-"50 75 100 150"}
sides=${SIDES:-"0 4 6 8"}
corners=${CORNERS:-"tt ff_cold ss_hot"}

make -s netlists
printf "%-8s %-6s %-8s %8s %8s %8s %8s\n" rg_um cx_um corner zt_dbohm bw_mhz peak_db droop_db
for length in $lengths; do
  for side in $sides; do

    # Write the swept tia_pair beside copies of the other cells
    rm -rf build/sweep && mkdir -p build/sweep && cp build/xschem/*.spice build/sweep/
    half=$(python3 -c "print($side / 2)")
    sed -i -E \
      -e "s/^(XRG inductor_gate vb vss \S+ W=0.35) L=100/\1 L=$length/" \
      -e "s/^(XRGR[1-4] \S+ \S+ vss \S+ W=0.35) L=100/\1 L=$length/" \
      build/sweep/tia_pair.spice
    if [ "$side" = 0 ]; then
      sed -i -E -e '/^XCXR? /d' build/sweep/tia_pair.spice
    else
      sed -i -E -e "s/^(XCX inductor_gate out \S+) W=6 L=6/\1 W=$side L=$side/" \
        -e "s/^(XCXR replica_gate ref_out \S+) W=3 L=3/\1 W=$half L=$half/" build/sweep/tia_pair.spice
    fi

    # Run the tia bench at each corner
    for corner in $corners; do
      line=$(signoff sim benches/blocks/inductor_sweep.toml tia --corner "$corner" 2>&1 | grep "^tia $corner:") \
        || { echo "sweep: tia failed at R_g $length um, C_x $side um, $corner"; exit 1; }
      figure() { echo "$line" | grep -oE "$1=[-0-9.e+]+" | cut -d= -f2; }
      printf "%-8s %-6s %-8s %8.2f %8.1f %8.3f %8.3f\n" "$length" "$side" "$corner" \
        "$(figure zt_dbohm)" "$(figure bw_mhz)" "$(figure peaking_db)" "$(figure droop_db)"
    done
  done
done
