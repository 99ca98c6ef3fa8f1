#!/bin/sh
# ============================================================================
# signoff_jobs.sh   how many sign-off runs go at once
# ============================================================================
# The CPUs that this process may run on (nproc, which follows its affinity),
# fewer where the cgroup sets a CPU quota, and at most four: macro runs slow
# each other through memory, and four at once gave the most runs an hour in
# the measurements of design notes, section 1.4 (four macro_cosim runs at tt
# at once took 437 CPU s each, two at once 396 s, about seven at once 955 s).
# Four macro runs hold at most about 11 GB.

set -eu

jobs=$(nproc)
if [ -r /sys/fs/cgroup/cpu.max ]; then
    read -r quota period < /sys/fs/cgroup/cpu.max
    if [ "$quota" != max ]; then
        allowed=$((quota / period))
        [ "$allowed" -lt 1 ] && allowed=1
        [ "$allowed" -lt "$jobs" ] && jobs=$allowed
    fi
fi
[ "$jobs" -gt 4 ] && jobs=4
echo "$jobs"
