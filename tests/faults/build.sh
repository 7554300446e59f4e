#!/usr/bin/env bash
# A copied CMake tree holds the original's absolute paths and would compile the original sources,
# so each planted fault configures a fresh tree under a relative path.
# The tree sits at the same depth as build/, so that ccache, based at the project root, sees the same relative include
# paths as in the original build and takes every unchanged object from the cache. One level deeper, every compile
# missed it and a fault's build took minutes.
set -euo pipefail

export CCACHE_BASEDIR="$PWD"
rm -rf planted
cmake -S . -B planted -G Ninja -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache \
    -DAGLITCH_TESTS=OFF -DAGLITCH_BENCHMARK=OFF >/dev/null
cmake --build planted --target aglitch
mkdir -p build/bin
cp planted/bin/aglitch build/bin/aglitch
