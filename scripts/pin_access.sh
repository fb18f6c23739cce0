#!/usr/bin/env bash
set -u

here=$(cd "$(dirname "$0")" && pwd)
project=${PROJECT_DIR:-$(cd "$here/.." && pwd)}
lef_dir=${LEF_DIR:-$project/lef}
out=${OUT:-build/pin_access}
openroad=${OPENROAD:-openroad}
[[ -n ${PDK_ROOT:-} ]] || { echo "pin_access: PDK_ROOT is not set" >&2; exit 2; }
kit_lef=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
catalogue=$project/cells/catalogue.toml

for file in "$here/pin_access.tcl" "$kit_lef" "$catalogue"; do
    [[ -f $file ]] || { echo "pin_access: missing file $file" >&2; exit 2; }
done

# Control cells
# The control is the kit cells that the catalogue names as neighbours of the library's cells.
neighbours=$(sed -n 's/^neighbour = "\(.*\)"/\1/p' "$catalogue" | sort -u)
[[ -n $neighbours ]] || { echo "pin_access: no neighbour in $catalogue" >&2; exit 2; }
control_lef=$out/control_lef
mkdir -p "$control_lef"
# The site stays out of the copy because the kit's own LEF, read first, already defines it.
awk -v names="$neighbours" '
    BEGIN { n = split(names, list); for (i = 1; i <= n; i++) wanted[list[i]] = 1 }
    /^SITE/ { header = 1 }
    !header { print; next }
    /^MACRO / { keep = ($2 in wanted); name = $2 }
    keep { print }
    keep && $1 == "END" && $2 == name { keep = 0; print "" }
    END { print "END LIBRARY" }
' "$kit_lef" > "$control_lef/kit_neighbours.lef"
for name in $neighbours; do
    grep -q "^MACRO $name\$" "$control_lef/kit_neighbours.lef" ||
        { echo "pin_access: $name not in $kit_lef" >&2; exit 2; }
done

run() {
    local name=$1 lefs=$2 start status
    mkdir -p "$out/$name"
    start=$(date +%s)
    LEF_DIR=$lefs OUT_DIR=$out/$name "$openroad" -exit -no_init "$here/pin_access.tcl" \
        > "$out/$name/openroad.log" 2>&1
    status=$?
    echo "== $name: LEF_DIR=$lefs, exit $status, $(( $(date +%s) - start )) s, log $out/$name/openroad.log"
    grep -E '^(cell |[A-Za-z0-9_]+ +[A-Za-z0-9_]+ +[0-9]+ |  row )|^pin_access: (no access|FAIL|PASS|ERROR)' \
        "$out/$name/openroad.log"
    return $status
}

# Runs
run library "$lef_dir"
library=$?
run control "$control_lef"
control=$?

# Exit as pin_access.tcl for the library, or 2 when the control fails.
if (( control != 0 )); then
    echo "pin_access: the control failed, so the library result says nothing" >&2
    exit 2
fi
exit $library
