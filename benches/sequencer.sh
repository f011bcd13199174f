#!/bin/sh

set -u
folder=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$folder"

# BUILD
iverilog -g2012 -Wall -s sequencer_tb -o "$folder/bench.vvp" \
    benches/sequencer_tb.sv rtl/sequencer.sv model/cuechop_model.sv || exit 1
iverilog -g2012 -Wall -s sequencer_reset_tb -o "$folder/reset.vvp" \
    benches/sequencer_reset_tb.sv rtl/sequencer.sv || exit 1

# RUN
vvp -n "$folder/bench.vvp" > "$folder/bench.log" 2>&1 || { cat "$folder/bench.log"; exit 1; }
vvp -n "$folder/reset.vvp" > "$folder/reset.log" 2>&1 || { cat "$folder/reset.log"; exit 1; }
grep -v 'finish called' "$folder/bench.log" "$folder/reset.log" | sed 's/^[^:]*://'

# FIGURES
status=0
for figure in failures checks; do
    grep -q "^$figure = [0-9][0-9]*\$" "$folder/bench.log" || { echo "sequencer.sh: no $figure line" >&2; status=1; }
done
grep -q '^reset_unknowns = [0-9][0-9]*$' "$folder/reset.log" || { echo "sequencer.sh: no reset_unknowns line" >&2; status=1; }
exit $status
