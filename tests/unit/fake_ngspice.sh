#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# fake_ngspice.sh -- stands in for ngspice -b in the pool tests
# ---------------------------------------------------------------------------
# The deck's title line says how to answer: "ok", "silent", "crash" or
# "fallback" (an operating point from ngspice's transient fallback).
title=$(head -n 1 "$2")
case "$title" in
    *fallback*) echo "Note: Transient op started"; echo "leakage_w = -6.5e-06" ;;
    *ok*)     echo "delay_rise          =  2.5e-10 targ=1e-9 trig=7.5e-10"; echo "leakage_w = 3.2e-12" ;;
    *silent*) echo "delay_rise failed" ;;
    *crash*)  echo "Error: fatal"; exit 1 ;;
esac
