set ngbehavior=hsa
set num_threads=1
* signoff writes the project root into $ROOT of a deck, and this stands in for a run from this folder
setcs ROOT = ..
