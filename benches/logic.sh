#!/bin/sh
# logic bench: rivtoll_trim around the chain model in Icarus
set -eu
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/tb_logic.vvp" benches/logic/tb_logic.sv rtl/rivtoll_trim.sv model/rivtoll_model.sv
vvp -n "$out/tb_logic.vvp"
