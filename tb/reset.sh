#!/bin/sh
# icarus reset test of demod_ctrl, writes only into $SIGNOFF_DIR
set -eu
: "${SIGNOFF_DIR:?}"

iverilog -g2012 -Wall -s reset_tb -o "$SIGNOFF_DIR/reset_tb.vvp" tb/reset_tb.sv rtl/demod_ctrl.sv

status=0
vvp -n "$SIGNOFF_DIR/reset_tb.vvp" > "$SIGNOFF_DIR/reset_tb.log" 2>&1 || status=$?

# a run that stops short of $finish has not made every check
if [ "$status" -ne 0 ] || ! grep -q '\$finish called' "$SIGNOFF_DIR/reset_tb.log"; then
    grep -v '^unknown_outputs' "$SIGNOFF_DIR/reset_tb.log" >&2 || true
    echo "reset test failed (vvp exit $status)" >&2
    exit 1
fi
grep -v '\$finish called' "$SIGNOFF_DIR/reset_tb.log"
