#!/usr/bin/env bash
# Installs what the build and tests use on a fresh machine of this kind.
set -euo pipefail

if [ "$(id -u)" = 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make >/dev/null
fi

python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# tools that come with the machine image and no registry serves in the versions used here
missing=0
for tool in ngspice iverilog vvp verilator yosys openroad klayout magic signoff; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: $tool is not on PATH" >&2
    missing=1
  fi
done
[ -f /usr/local/lib/ngspice/ivlng.so ] || { echo "setup: ngspice has no ivlng.so (d_cosim with Icarus)" >&2; missing=1; }
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "setup: no sky130A under PDK_ROOT" >&2; missing=1; }
[ -f "${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v" ] ||
  { echo "setup: no Verilog models of sky130_fd_sc_hd under PDK_ROOT" >&2; missing=1; }
exit "$missing"
