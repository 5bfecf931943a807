* HURLA ASDM core: two preamplifiers, Schmitt trigger and driver
.subckt hurla_asdm_core vdd vss vfb xp xn en hys_2 hys_1 hys_0 nbias pwmp pwmn fbp fbn
xpre1 vdd vss xp xn a1p a1n nbias hurla_preamp
xpre2 vdd vss a1p a1n a2p a2n nbias hurla_preamp
xschmitt vdd vss a2p a2n sp sn nbias en hys_2 hys_1 hys_0 hurla_schmitt
xdriver vdd vss sp sn en pwmp pwmn vfb fbp fbn hurla_driver
.ends
