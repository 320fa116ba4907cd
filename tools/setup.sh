#!/usr/bin/env bash
# Installs what the project uses on a fresh machine of this kind.
set -euo pipefail

if ! command -v make >/dev/null || ! command -v ngspice >/dev/null || ! command -v iverilog >/dev/null; then
  apt-get update -qq
  apt-get install -y -qq make ngspice iverilog >/dev/null
fi
if ! command -v signoff >/dev/null; then
  echo "setup: the signoff command is not installed; it comes with this kind of machine" >&2
  exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
  echo "setup: the IHP SG13G2 kit is not under PDK_ROOT (${PDK_ROOT:-unset})" >&2
  exit 1
fi
python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
