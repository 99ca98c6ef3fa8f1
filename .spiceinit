* .spiceinit   ngspice start-up for project runs
set ngbehavior=hsa
set num_threads=1
