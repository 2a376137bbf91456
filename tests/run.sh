#!/usr/bin/env bash
# Project checks: the whole sign-off, then the project's own tests
set -u
cd "$(dirname "$0")/.."
status=0

# Run every row at every corner
echo "== signoff run signoff/refbuf.toml"
signoff run signoff/refbuf.toml || status=1

# Check the drawn core: DRC, LVS, extraction and its local loop
echo "== signoff run signoff/core.toml"
signoff run signoff/core.toml || status=1

# Check the drawn bias: DRC, LVS, extraction and its start-up
echo "== signoff run signoff/bias.toml"
signoff run signoff/bias.toml || status=1

# Run the four channels on one bias, on the drawn cells
echo "== signoff run signoff/refbuf4.toml"
signoff run signoff/refbuf4.toml || status=1

# Check the four-channel top cell: DRC, LVS, extraction and crosstalk on its extraction
echo "== signoff run signoff/refbuf4_layout.toml"
signoff run signoff/refbuf4_layout.toml || status=1

# Run the rail-to-rail variant on the schematics of its cells
echo "== signoff run signoff/refbuf_rr.toml"
signoff run signoff/refbuf_rr.toml || status=1

# Show what is not met or not built yet
echo "== signoff/pending"
cat signoff/pending || status=1

# Run the measurement tests and the null runs
echo "== project tests"
python3 -m pytest -v tests || status=1

exit $status
