#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/setup.sh"

build/bin/aglitch wire
build/bin/aglitch characterise
build/bin/aglitch predict
build/bin/aglitch validate
build/bin/aglitch validate --points fixed
build/bin/aglitch validate --points heating
build/bin/aglitch study --check
build/bin/aglitch immunity
build/bin/aglitch playback --report reports/playback.md
build/bin/aglitch liberty
build/bin/aglitch spef --length-um 1000 --coupled-um 600 --output sta/coupled_net_1000_600.spef
build/bin/aglitch spef --timed-path
build/bin/aglitch verdict
build/bin/aglitch verdict --check
