#!/bin/sh
# Noise records of the model bench alone, at the preset of the loop bench
set -u
. benches/lib.sh
. benches/preset.sh
. benches/noise.sh
enter_run_folder

choose_preset
ip_code=19
echo "preset_band = $preset_band"
echo "preset_vtune_i = $preset_vi"
echo "preset_ip_code = $ip_code"

rm -f noise.params noise.log
measure_noise noise.params "$preset_band" "$preset_vi" "$ip_code"
cat noise.params >&2
