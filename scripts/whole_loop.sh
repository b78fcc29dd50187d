#!/bin/sh
# Whole transistor loop with its progress on the console

set -u
corner=${1:?usage: scripts/whole_loop.sh CORNER}
signoff=${SIGNOFF:-signoff}
config=${WHOLE_LOOP_CONFIG:-benches/whole_loop.toml}
name=$(basename "$config" .toml)
run=build/signoff/$name.sim.loop/spec/loop/$corner
verdict=build/$name.$corner.txt

# Follow the bench's log while signoff runs it
# signoff keeps the bench's output in command.log and empties the folder first, so the old
# folder is removed and tail waits for the new log.
rm -rf "build/signoff/$name.sim.loop"
mkdir -p build
tail -n +1 -F "$run/command.log" 2>/dev/null &
follower=$!
"$signoff" sim "$config" loop --corner "$corner" > "$verdict" 2>&1
status=$?
sleep 2
kill "$follower"
wait "$follower" 2>/dev/null

# Print the verdict, the lock figures and the plot data
echo
cat "$verdict"
echo
echo "Lock figures ($corner):"
grep -E '^(lock_time_ns|phase_error_release_ps|static_phase_error_ps|wrong_counts|counts_checked|wrong_sign_cycles|sign_cycles_checked|power_mw|vctrl_ripple_mv|vctrl_ripple_unfiltered_mv|whole_cpu_s|whole_simulated_ns) = ' \
    "$run/command.log" 2>/dev/null | sed 's/^/  /'
for table in whole_vctrl whole_phase_error; do
    [ -s "$run/$table.txt" ] && echo "Plot data: $run/$table.txt"
done
if [ "$status" -ne 0 ]; then
    echo "make loop: FAILED (signoff sim exited $status); see $run/command.log"
else
    echo "make loop: the loop locked and every row of $config is met ('make plots' draws the tables)"
fi
exit "$status"
