* HURLA ASDM: core and passive loop filter, each output fed back to its own side
.subckt hurla_asdm vdd vss inp inn en hys_2 hys_1 hys_0 nbias pwmp pwmn
xcore vdd vss xp xn en hys_2 hys_1 hys_0 nbias pwmp pwmn hurla_asdm_core
xfilter inp inn pwmp pwmn xp xn vss hurla_filter
.ends
