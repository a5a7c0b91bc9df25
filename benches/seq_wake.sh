#!/bin/sh
# Wake-up hold and START handling of the sequencer's RTL, in Icarus
set -e
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"
iverilog -g2012 -I tests/rtl -o "$out/seq_wake" tests/rtl/seq_wake_tb.sv rtl/colmox_seq.sv
vvp -n "$out/seq_wake"
