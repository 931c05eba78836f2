#!/bin/sh
# Builds the d_cosim image of dtc_tracker into build/cosim from a clean clone.
# Usage: scripts/cosim.sh [icarus|verilator]
set -eu

cd "$(dirname "$0")/.."
root="$(pwd)"
out=build/cosim
libdir=/usr/local/lib/ngspice
scripts=/usr/local/share/ngspice/scripts
backend="${1:-icarus}"

# a failed build must leave no card behind
mkdir -p "$out"
rm -f "$out/dtc_tracker_cosim.spice"

case "$backend" in
icarus)
  for file in "$libdir/ivlng.so" "$libdir/ivlng.vpi" "$libdir/libvvp.so"; do
    [ -r "$file" ] || { echo "cosim: $file is missing" >&2; exit 1; }
  done
  command -v iverilog >/dev/null || { echo "cosim: iverilog not found" >&2; exit 1; }

  # -s keeps the wrapper the only root module, because ivlng takes the
  # ports of the first root it finds.
  iverilog -g2012 -Wall -s dtc_tracker_cosim -o "$out/dtc_tracker_cosim.vvp" \
    rtl/dtc_tracker_cosim.sv rtl/dtc_tracker.sv
  model="simulation=\"ivlng\" sim_args=[\"$root/$out/dtc_tracker_cosim.vvp\"]"
  ;;
verilator)
  [ -r "$scripts/vlnggen" ] || { echo "cosim: $scripts/vlnggen is missing" >&2; exit 1; }
  command -v verilator >/dev/null || { echo "cosim: verilator not found" >&2; exit 1; }

  # vlnggen names its output after a .v file and, given only .sv files,
  # writes a hidden .so, so the wrapper is linked in under a .v name. It
  # also refuses to run beside headers left by an earlier failure.
  rm -rf "$out/verilator"
  mkdir -p "$out/verilator"
  ln -s "$root/rtl/dtc_tracker_cosim.sv" "$out/verilator/dtc_tracker_cosim.v"
  (cd "$out/verilator" &&
    ngspice vlnggen -- -sv --build-jobs 1 --top-module dtc_tracker_cosim \
      dtc_tracker_cosim.v "$root/rtl/dtc_tracker.sv" > vlnggen.log 2>&1)
  [ -r "$out/verilator/dtc_tracker_cosim.so" ] || {
    echo "cosim: vlnggen failed, see $out/verilator/vlnggen.log" >&2
    exit 1
  }
  model="simulation=\"$root/$out/verilator/dtc_tracker_cosim.so\""
  ;;
*)
  echo "cosim: unknown backend $backend" >&2
  exit 1
  ;;
esac

# model card with absolute paths
# ivlng opens sim_args against ngspice's working folder, so a relative path
# would tie every deck to one folder. A deck that includes a missing card
# stops at once, whereas a missing image leaves ngspice hanging.
cat > "$out/dtc_tracker_cosim.spice" <<CARD
* d_cosim model of dtc_tracker ($backend), written by scripts/cosim.sh
.model dtc_tracker_cosim d_cosim $model
+ delay=100p
CARD

echo "cosim: $backend image and $out/dtc_tracker_cosim.spice are ready"
