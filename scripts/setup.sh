#!/usr/bin/env bash
# Installs what Korvane's benches, layout and tests use, on a machine of the project's kind (which
# ships ngspice, Magic, netgen, KLayout, Verilator 5, Icarus Verilog, Yosys, OpenROAD with its
# flow scripts, signoff and the sky130A kit): make, git, ngspice, magic, netgen, klayout, g++,
# iverilog, verilator and yosys from Debian if missing; numpy, pytest and matplotlib (make plots)
# from PyPI. Fails if a tool that no registry gives (signoff, openroad, the flow scripts at
# FLOW_HOME, the kit) is missing, or if Verilator is older than 5 (the model and the logic's
# benches use its --binary --timing).
set -euo pipefail
export PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore
apt_need=()
command -v make >/dev/null 2>&1 || apt_need+=(make)
command -v git >/dev/null 2>&1 || apt_need+=(git)
command -v ngspice >/dev/null 2>&1 || apt_need+=(ngspice)
command -v magic >/dev/null 2>&1 || apt_need+=(magic)
command -v netgen >/dev/null 2>&1 || apt_need+=(netgen-lvs)
command -v klayout >/dev/null 2>&1 || apt_need+=(klayout)
command -v g++ >/dev/null 2>&1 || apt_need+=(g++)
command -v iverilog >/dev/null 2>&1 || apt_need+=(iverilog)
command -v verilator >/dev/null 2>&1 || apt_need+=(verilator)
command -v yosys >/dev/null 2>&1 || apt_need+=(yosys)
if [ ${#apt_need[@]} -gt 0 ]; then
  apt-get update -q
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${apt_need[@]}"
fi
python3 -m pip install -q "numpy>=1.24" "pytest>=7" "matplotlib>=3.7"
for tool in ngspice magic netgen klayout signoff python3 make git g++ iverilog vvp verilator yosys openroad; do
  command -v "$tool" >/dev/null 2>&1 || { echo "setup: missing tool: $tool"; exit 1; }
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "setup: no sky130A kit under PDK_ROOT"; exit 1
fi
case "$(verilator --version)" in
  Verilator\ [5-9]*) ;;
  *) echo "setup: Verilator 5 or newer needed, found: $(verilator --version)"; exit 1;;
esac
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ] || [ ! -d "$FLOW_HOME/platforms/sky130hd" ]; then
  echo "setup: no OpenROAD flow scripts with the sky130hd platform under FLOW_HOME"; exit 1
fi
echo "setup: Verilator, Icarus, Yosys, OpenROAD and its flow at $FLOW_HOME are ready"
echo "setup: ngspice, Magic, netgen, KLayout, signoff, python3 with numpy and pytest, and sky130A are ready"
