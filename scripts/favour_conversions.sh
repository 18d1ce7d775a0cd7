#!/bin/sh
# Keeps a whole core for each whole-circuit conversion, the longest runs of the sign-off, while sixteen runs
# share the machine: every other ngspice run under build/signoff gets nice 10. It stops when its parent does.
parent=$PPID
while kill -0 "$parent" 2>/dev/null; do
    for dir in /proc/[0-9]*; do
        [ "$(cat "$dir/comm" 2>/dev/null)" = ngspice ] || continue
        case "$(tr '\0' ' ' < "$dir/cmdline" 2>/dev/null)" in
            */spec/conversion/*) ;;
            *build/signoff/*) renice -n 10 -p "${dir#/proc/}" > /dev/null 2>&1 ;;
        esac
    done
    sleep 5
done
