#!/bin/bash
# merge_lef.sh OUT.lef IN.lef...: one library holding the macros of every input
set -euo pipefail
out=$1
shift
{
    echo "VERSION 5.8 ;"
    for lef in "$@"; do
        grep -q "^END LIBRARY" "$lef" || { echo "$lef: no END LIBRARY" >&2; exit 1; }
        sed -e '/^VERSION /d' -e '/^END LIBRARY/d' "$lef"
    done
    echo "END LIBRARY"
} > "$out.partial"
mv "$out.partial" "$out"
