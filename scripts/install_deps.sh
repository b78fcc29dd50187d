#!/bin/sh
# Install the packages that the benches and tests use
set -e

missing=""
command -v tclsh >/dev/null 2>&1 || missing="$missing tcl"
echo 'package require json' | tclsh >/dev/null 2>&1 || missing="$missing tcllib"
command -v gnuplot >/dev/null 2>&1 || missing="$missing gnuplot-nox"

if [ -n "$missing" ]; then
    echo "install_deps: installing$missing"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -q
    apt-get install -y -q $missing
fi

python3 -c 'import numpy' 2>/dev/null || python3 -m pip install -q numpy

# Report the tools that come with the machine
for tool in ngspice iverilog vvp openvaf yosys verilator signoff; do
    command -v $tool >/dev/null 2>&1 || { echo "install_deps: $tool not found"; exit 1; }
done
echo "install_deps: done"
