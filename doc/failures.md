# Design failures

Each entry gives the symptom, its cause and the fix, for the block where it was met.

## Phase generator and harness

