#!/bin/sh
# ============================================================================
# signoff_jobs.sh   how many sign-off runs go at once
# ============================================================================
# The CPUs that this process may run on (nproc, which follows its affinity),
# fewer where the cgroup sets a CPU quota, and at most four. Macro runs slow
# each other through memory (design notes, sections 1.4 and 1.7: a
# macro_cosim run at tt took 437 CPU s four at once against 396 s two at
# once), and four macro runs hold at most about 11 GB.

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
