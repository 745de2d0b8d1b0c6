#!/bin/sh
# model: every block measured at the corner, then the loop model on what was measured
set -u
. benches/lib.sh
. benches/model_lib.sh
enter_run_folder

measure_model_params model.params
run_model model.params
model_cpu_seconds > model_cpu.txt
echo "cpu_s = $(cat model_cpu.txt)"
