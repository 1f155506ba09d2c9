* ring block
.subckt ring vtail iref_sw ring_rst ck VDD VSS
xreplica vtail iref_sw vbp vcas VDD VSS ring_replica

* three stages, the wrap crosses the pair
xstage1 stage3_n stage3_p vtail vcas vbp ring_rst stage1_p stage1_n VDD VSS ring_stage
xstage2 stage1_p stage1_n vtail vcas vbp VSS stage2_p stage2_n VDD VSS ring_stage
xstage3 stage2_p stage2_n vtail vcas vbp VSS stage3_p stage3_n VDD VSS ring_stage

xbuffer stage3_p stage3_n vtail ck VDD VSS ring_buffer

* wire estimates
cwire_stage1_p stage1_p VSS 4f
cwire_stage1_n stage1_n VSS 4f
cwire_stage2_p stage2_p VSS 4f
cwire_stage2_n stage2_n VSS 4f
* stage 3 also runs to the buffer
cwire_stage3_p stage3_p VSS 6f
cwire_stage3_n stage3_n VSS 6f
cwire_vbp vbp VSS 15f
cwire_vcas vcas VSS 10f
cwire_ck ck VSS 5f
.ends ring
