#!/usr/bin/env bash
# Charge into TOP for a 1 V step on B256 of the extracted cdac_side, at tt.
set -euo pipefail
cd "$(dirname "$0")/.."
netlist=${1:-build/signoff/refdrv/netlists/cdac_side.spice}
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
folder=build/runs/cdac_charge
mkdir -p "$folder"
[ -f "$netlist" ] || { echo "cdac_charge: no netlist $netlist"; exit 1; }

cat > "$folder/charge.sp" <<DECK
* cdac_side: charge into TOP for a 1 V step on B256
.lib $models/cornerCAP.lib cap_typ
.include $(realpath "$netlist")
X1 TOP B256 B128 B64 B32 B16 B8 B4 B2 B1 B1X VSS cdac_side
VTOP TOP 0 dc 0
VB256 B256 0 pwl(0 0 1n 0 1.1n 1)
VB128 B128 0 dc 0
VB64 B64 0 dc 0
VB32 B32 0 dc 0
VB16 B16 0 dc 0
VB8 B8 0 dc 0
VB4 B4 0 dc 0
VB2 B2 0 dc 0
VB1 B1 0 dc 0
VB1X B1X 0 dc 0
VVSS VSS 0 dc 0
.control
tran 1p 3n
meas tran q_top integ i(vtop) from=0.5n to=3n
let c_b256_ff = abs(q_top) * 1e15
print c_b256_ff
quit
.endc
.end
DECK
cd "$folder" && ngspice -b charge.sp 2>&1 | grep -E "q_top|c_b256_ff|rror"
