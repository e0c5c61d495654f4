#!/usr/bin/env bash
# Draws doc/plots/noise_tt.png from a noise bench profile: make_noise_plot.sh PROFILE "TITLE"
set -euo pipefail

profile=${1:?usage: make_noise_plot.sh PROFILE TITLE}
title=${2:?usage: make_noise_plot.sh PROFILE TITLE}
here=$(cd "$(dirname "$0")" && pwd)
tool=$(mktemp -d)
trap 'rm -rf "$tool"' EXIT

g++ -std=c++17 -O2 -Wall -Wextra -o "$tool/noise_plot" "$here/noise_plot.cpp" -lz
"$tool/noise_plot" "$profile" "$here/noise_tt.png" "$title"
