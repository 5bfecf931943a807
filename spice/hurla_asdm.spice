* HURLA ASDM: core and passive loop filter, each feedback output to its own side
.subckt hurla_asdm vdd vss vfb inp inn en hys_2 hys_1 hys_0 nbias pwmp pwmn
xcore vdd vss vfb xp xn en hys_2 hys_1 hys_0 nbias pwmp pwmn fbp fbn hurla_asdm_core
xfilter inp inn fbp fbn xp xn vss hurla_filter

* core to filter, wire estimate
cwire_fbp fbp vss 3f
cwire_fbn fbn vss 3f
.ends
