# Stimulus shared by the lock bench (lock.sh) and the whole-transistor run
# (lock_full.sh). Sourced, with $root set to the project's root.

lock_calc() { awk "BEGIN { printf \"%.10g\", ($1) }"; }

# ngspice start-up: one thread, the kit's compiled models. With any XSPICE
# device in a deck (the logic's bridges), ngspice drops trtol from 7 to 1, and
# the settling run's first 0.6 us took about twice the CPU time; xtrtol keeps 7.
lock_spiceinit() {
  echo "set num_threads=1"
  echo "set numdgt=15"
  echo "set xtrtol=7"
  local model
  for model in psp103 psp103_nqs r3_cmc mosvar; do
    echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
  done
}

# band code as four sources, NODE0..NODE3
lock_band_sources() {
  local band=$1 node=$2 bit
  for bit in 0 1 2 3; do
    if (( (band >> bit) & 1 )); then echo "Vband$bit $node$bit 0 {vdd}"; else echo "Vband$bit $node$bit 0 0"; fi
  done
}

# Free-running reference from FIRST on, 50 ps edges
lock_reference_running() {
  echo "Vref ref_src 0 pulse(0 {vdd} $1 50p 50p {0.5/fref-50p} {1/fref})"
}

# Reference from FIRST on, COUNT edges 10 ns apart, 50 ps edges. A CLEAR edge
# before it (0 for none) puts the PFD back in its idle state after a pause.
lock_reference() {
  local first=$1 count=$2 clear=$3 edge k
  printf "Vref ref_src 0 pwl(0 0"
  if [ "$clear" != 0 ]; then
    printf " %s 0 %s {vdd} %s {vdd} %s 0" "$clear" "$(lock_calc "$clear + 50e-12")" \
      "$(lock_calc "$clear + 2e-9")" "$(lock_calc "$clear + 2e-9 + 50e-12")"
  fi
  for (( k = 0; k < count; k++ )); do
    edge=$(lock_calc "$first + $k * 10e-9")
    printf " %s 0 %s {vdd} %s {vdd} %s 0" "$edge" "$(lock_calc "$edge + 50e-12")" \
      "$(lock_calc "$edge + 5e-9")" "$(lock_calc "$edge + 5e-9 + 50e-12")"
  done
  echo ")"
}

# Builds dipra_ctrl with its preset registers into FOLDER/lock_ctrl.so and
# writes FOLDER/logic.spice with the d_cosim model. The preset is the 3.00 GHz
# channel with cal_done set and BAND stored for it. The step times are not
# preset, so the logic runs its own reset schedule.
lock_logic_build() {
  local folder=$1 band=$2
  local settings=(-GRESET_CHANNEL=0 -GRESET_CAL_DONE=1 -GRESET_BAND_3000="$band" -GRESET_BAND_3100="$band")
  rm -rf "$folder"
  mkdir -p "$folder"
  # vlnggen names its library after the first .v file and we give it none, so it writes ".so".
  ( cd "$folder" &&
    ngspice vlnggen -- -Wall -Wno-fatal --top-module lock_ctrl "${settings[@]}" \
      "$root"/rtl/*.sv "$root/benches/lock_ctrl.sv" ) > "$folder/build.log" 2>&1 || true
  if [ ! -s "$folder/.so" ]; then
    tail -20 "$folder/build.log" >&2
    echo "lock: the logic did not build" >&2
    return 1
  fi
  mv "$folder/.so" "$folder/lock_ctrl.so"
  echo ".model lock_ctrl d_cosim simulation=\"$folder/lock_ctrl.so\" delay=1p" > "$folder/logic.spice"
}
