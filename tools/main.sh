#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/setup.sh"

build/bin/aglitch wire
build/bin/aglitch characterise
build/bin/aglitch predict
build/bin/aglitch validate
build/bin/aglitch validate --points fixed
build/bin/aglitch validate --points heating
build/bin/aglitch immunity
build/bin/aglitch playback --report reports/playback.md
build/bin/aglitch liberty
