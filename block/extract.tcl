set root [pwd]
set run $root/build/run/block/extract
file mkdir $run

gds readonly true
gds read $root/build/block/pipeline.gds
load egmull_pipeline
cd $run

# EXTRACT
extract style ngspice()
extract all

# NETLIST
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $root/build/block/pipeline.spice egmull_pipeline
quit -noprompt
