#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# fake_ngspice.sh -- stands in for ngspice in the pool and search tests
# ---------------------------------------------------------------------------
# The deck's title line says how to answer: "ok", "silent" or "crash", or,
# for a setup trial, a flip-flop that stores from 0.3 ns of setup on, with
# a clock-to-Q pushed out by 20 % below 0.4 ns.
title=$(head -n 1 "$2")
case "$title" in
    *"setup trial at "*)
        setting=$(echo "$title" | sed 's/.*trial at \([-0-9.e]*\) ns.*/\1/')
        awk -v s="$setting" 'BEGIN {
            if (s >= 0.4) { print "delay = 5e-10"; print "stored = 1" }
            else if (s >= 0.3) { print "delay = 6e-10"; print "stored = 1" }
            else print "stored = 0"
        }' ;;
    *ok*)     echo "delay_rise          =  2.5e-10 targ=1e-9 trig=7.5e-10"; echo "leakage_w = 3.2e-12" ;;
    *silent*) echo "delay_rise failed" ;;
    *crash*)  echo "Error: fatal"; exit 1 ;;
esac
