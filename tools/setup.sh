#!/usr/bin/env bash
# Installs what the flows use and checks for the tools that come with the machine.
set -euo pipefail

if [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq make git rsync >/dev/null
fi

python3 -m pip install --quiet --disable-pip-version-check numpy pytest

# ngspice, OpenVAF, KLayout, Magic, netgen, signoff and the IHP kit cannot come from a package registry
for tool in ngspice openvaf klayout magic netgen signoff taskset; do
  command -v "$tool" >/dev/null || { echo "setup: missing tool $tool" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice" ] || { echo "setup: missing kit ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }
