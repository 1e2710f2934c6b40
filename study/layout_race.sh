#!/usr/bin/env bash
# usage: study/layout_race.sh COMMIT [ROUNDS] [BUILD]
# Four clones of COMMIT lay out ab_stage, bias_gen and line_driver, all four started together,
# ROUNDS times over (3 by default). Each clone takes char and size from BUILD (this tree's build
# folder by default, so run make size first); an older commit needs a BUILD sized by itself.
# Prints the count of runs that wrote their GDS.
set -u
commit=${1:?give a commit}
rounds=${2:-3}
root=$(git rev-parse --show-toplevel)
build=$(cd "${3:-$root/build}" && pwd) || exit 2
[ -f "$build/size/line_driver.spice" ] || { echo "$build/size is missing, run make size first" >&2; exit 2; }
top=$(mktemp -d)
trap 'rm -rf "$top"' EXIT

for clone in 1 2 3 4; do
    git clone -q "$root" "$top/clone$clone"
    git -C "$top/clone$clone" checkout -q "$commit"
    mkdir -p "$top/clone$clone/build"
    cp -a "$build/char" "$build/size" "$top/clone$clone/build/"
done

for round in $(seq 1 "$rounds"); do
    for clone in 1 2 3 4; do
        (
            cd "$top/clone$clone" || exit 1
            rm -rf build/gds build/layout build/tmp
            for cell in ab_stage bias_gen line_driver; do
                tclsh bin/mast layout -cell "$cell" >"$top/round${round}_clone${clone}_$cell.log" 2>&1
                status=$?
                [ -f "build/gds/$cell.gds" ] || status=missing
                echo "$status" >"$top/round${round}_clone${clone}_$cell.status"
            done
        ) &
    done
    wait
done

written=0
failed=0
for file in "$top"/*.status; do
    if [ "$(cat "$file")" = 0 ]; then
        written=$((written + 1))
    else
        failed=$((failed + 1))
        name=$(basename "$file" .status)
        echo "failed: $name $(grep -o 'FileNotFoundError[^.]*' "$top/$name.log" | head -n 1)"
    fi
done
echo "$commit: $written of $((written + failed)) layouts written"
