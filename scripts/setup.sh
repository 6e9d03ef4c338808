#!/usr/bin/env bash
# Installs what Korvane's benches, layout and tests use, on a machine of the project's kind (which
# ships ngspice, Magic, netgen, KLayout, signoff and the sky130A kit): make, git, ngspice, magic,
# netgen and klayout from Debian if missing; numpy and pytest from PyPI. Fails if a tool that no
# registry gives is missing.
set -euo pipefail
export PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore
apt_need=()
command -v make >/dev/null 2>&1 || apt_need+=(make)
command -v git >/dev/null 2>&1 || apt_need+=(git)
command -v ngspice >/dev/null 2>&1 || apt_need+=(ngspice)
command -v magic >/dev/null 2>&1 || apt_need+=(magic)
command -v netgen >/dev/null 2>&1 || apt_need+=(netgen-lvs)
command -v klayout >/dev/null 2>&1 || apt_need+=(klayout)
if [ ${#apt_need[@]} -gt 0 ]; then
  apt-get update -q
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${apt_need[@]}"
fi
python3 -m pip install -q "numpy>=1.24" "pytest>=7"
for tool in ngspice magic netgen klayout signoff python3 make git; do
  command -v "$tool" >/dev/null 2>&1 || { echo "setup: missing tool: $tool"; exit 1; }
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "setup: no sky130A kit under PDK_ROOT"; exit 1
fi
echo "setup: ngspice, Magic, netgen, KLayout, signoff, python3 with numpy and pytest, and sky130A are ready"
