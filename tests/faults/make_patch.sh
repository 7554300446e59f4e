#!/usr/bin/env bash
# Writes tests/faults/NAME.patch from a header text file and a changed copy of one source file.
# usage: tests/faults/make_patch.sh NAME SOURCE CHANGED_COPY HEADER_TEXT
set -euo pipefail
name=$1 source=$2 changed=$3 header=$4
{
    cat "$header"
    echo
    diff -u --label "a/$source" --label "b/$source" "$source" "$changed" || [ $? -eq 1 ]
} > "tests/faults/$name.patch"
