set num_threads=1
set numdgt=10
set ngbehavior=hsa
