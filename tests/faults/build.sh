#!/usr/bin/env bash
# A copied CMake tree holds the original's absolute paths and would compile the original sources,
# so each planted fault configures a fresh tree under a relative path.
set -euo pipefail

export CCACHE_BASEDIR="$PWD"
rm -rf build/planted
cmake -S . -B build/planted -G Ninja -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache \
    -DAGLITCH_TESTS=OFF -DAGLITCH_BENCHMARK=OFF >/dev/null
cmake --build build/planted --target aglitch
mkdir -p build/bin
cp build/planted/bin/aglitch build/bin/aglitch
