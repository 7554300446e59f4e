#!/usr/bin/env bash
# Packages, tool checks and the build. Sourced by tools/main.sh, tools/test.sh and .ci/run.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

# PACKAGES
packages=(g++ cmake ninja-build ccache patch libeigen3-dev libboost-dev libboost-program-options-dev
          libtomlplusplus-dev libgtest-dev libbenchmark-dev)
missing=()
for package in "${packages[@]}"; do
    dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    sudo_command=""
    [ "$(id -u)" -eq 0 ] || sudo_command="sudo"
    $sudo_command apt-get update -qq
    DEBIAN_FRONTEND=noninteractive $sudo_command apt-get install -y -qq "${missing[@]}"
fi

# TOOLS THE MACHINE PROVIDES
fail() { echo "setup: $*" >&2; exit 1; }
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
command -v ngspice >/dev/null || fail "ngspice is not on PATH; aglitch needs ngspice 45"
ngspice -v 2>&1 | grep -q "ngspice-45" || fail "ngspice is not version 45: $(ngspice -v 2>&1 | grep -m1 ngspice)"
command -v sta >/dev/null || fail "sta (OpenSTA) is not on PATH"
sta -version >/dev/null 2>&1 || fail "sta does not run"
command -v yosys >/dev/null || fail "yosys is not on PATH"
yosys -V >/dev/null 2>&1 || fail "yosys does not run"
[ -x /usr/bin/python3 ] || fail "/usr/bin/python3 is missing; the stand-ins of ngspice in the tests run under the system's Python"
command -v iverilog >/dev/null || fail "iverilog is not on PATH; the Yosys mapping checks need Icarus Verilog 13"
iverilog_version=$(iverilog -V 2>&1 | sed -n 1p)
[[ $iverilog_version =~ ^Icarus\ Verilog\ version\ 13\. ]] || fail "iverilog is not version 13: $iverilog_version"
command -v signoff >/dev/null || fail "signoff is not on PATH; it is the project's sign-off"
signoff help >/dev/null 2>&1 || fail "signoff does not run"
[ -f "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" ] || fail "the kit ihp-sg13g2 is not under PDK_ROOT=$PDK_ROOT"
[ -f "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" ] || fail "the kit's cell netlist is missing"
echo "setup: $(ngspice -v 2>&1 | grep -m1 -o 'ngspice-[0-9]*'), sta $(sta -version 2>&1 | head -1), $(yosys -V | cut -d' ' -f1-2), kit $PDK under $PDK_ROOT" >&2

# BUILD
# ccache is based at the project root, so that signoff's copies of the project hit the same cache.
export CCACHE_BASEDIR="$root"
cmake -S . -B build -G Ninja -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache >/dev/null
cmake --build build -j "$(nproc)"
