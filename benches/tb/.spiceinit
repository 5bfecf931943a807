* the settings that signoff gives every ngspice run; without them the rings read about 5% slow
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
