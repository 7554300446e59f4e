#!/usr/bin/env bash
# Each cell of the committed CI sample must equal the same cell of the committed slice, so that [[rebuilt]] holding
# the sample also holds the slice. Template names are numbered per file and are left out of the comparison.
set -euo pipefail

sample=${1:?usage: liberty_sample_matches_slice.sh SAMPLE SLICE}
slice=${2:?usage: liberty_sample_matches_slice.sh SAMPLE SLICE}
for file in "$sample" "$slice"; do
    [ -f "$file" ] || { echo "liberty_sample_matches_slice: there is no $file" >&2; exit 1; }
done

cell_group() {
    awk -v cell="$2" '
        $0 == "  cell (" cell ") {" { inside = 1 }
        inside { sub(/\((delay|constraint|pulse|power)_template_[0-9]+\)/, "()"); print }
        inside && $0 == "  }" { exit }
    ' "$1"
}

# CELLS OF THE SAMPLE
cells=$(sed -n 's/^  cell (\(.*\)) {$/\1/p' "$sample")
[ -n "$cells" ] || { echo "liberty_sample_matches_slice: $sample holds no cell" >&2; exit 1; }

status=0
for cell in $cells; do
    in_slice=$(cell_group "$slice" "$cell")
    if [ -z "$in_slice" ]; then
        echo "liberty_sample_matches_slice: $slice has no cell $cell" >&2
        status=1
        continue
    fi
    if ! diff <(cell_group "$sample" "$cell") <(printf '%s\n' "$in_slice") >/dev/null; then
        echo "liberty_sample_matches_slice: $cell differs between $sample and $slice" >&2
        status=1
        continue
    fi
    echo "$cell: the sample equals the slice"
done
exit $status
