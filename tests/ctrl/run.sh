#!/bin/sh
# iverilog notes on constant selects in always_comb are harmless and are filtered out
set -e
cd "$(dirname "$0")/../.."
mkdir -p build/ctrl
rm -f build/ctrl/lanta_ctrl_tb.vvp
iverilog -g2012 -o build/ctrl/lanta_ctrl_tb.vvp tests/ctrl/lanta_ctrl_tb.sv rtl/lanta_ctrl.sv 2>&1 \
  | grep -v 'sorry: constant selects' || true
vvp -n build/ctrl/lanta_ctrl_tb.vvp
