#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# fake_ngspice.sh -- stands in for ngspice in the pool tests
# ---------------------------------------------------------------------------
# The deck's title line says how to answer: "ok", "silent" or "crash".
case "$(head -n 1 "$2")" in
    *ok*)     echo "delay_rise          =  2.5e-10 targ=1e-9 trig=7.5e-10"; echo "leakage_w = 3.2e-12" ;;
    *silent*) echo "delay_rise failed" ;;
    *crash*)  echo "Error: fatal"; exit 1 ;;
esac
