* HURLA converter: bias, ASDM and the two VCOs
.subckt hurla vdd vss inp inn en hys_2 hys_1 hys_0 r1_2 r1_1 r1_0 ftest_1 ftest_0 pwmp pwmn
+ php_0 php_1 php_2 php_3 php_4 php_5 php_6 php_7 php_8 php_9 php_10 php_11 php_12 php_13 php_14
+ phn_0 phn_1 phn_2 phn_3 phn_4 phn_5 phn_6 phn_7 phn_8 phn_9 phn_10 phn_11 phn_12 phn_13 phn_14

xbias vdd vss en nbias vfb hurla_bias
xasdm vdd vss vfb inp inn en hys_2 hys_1 hys_0 nbias pwmp pwmn hurla_asdm

* ring P follows pwmn, so P minus N rises with the input
xvcop vdd vss pwmn en ftest_1 ftest_0 r1_2 r1_1 r1_0
+ php_0 php_1 php_2 php_3 php_4 php_5 php_6 php_7 php_8 php_9 php_10 php_11 php_12 php_13 php_14 hurla_vco
xvcon vdd vss pwmp en ftest_1 ftest_0 r1_2 r1_1 r1_0
+ phn_0 phn_1 phn_2 phn_3 phn_4 phn_5 phn_6 phn_7 phn_8 phn_9 phn_10 phn_11 phn_12 phn_13 phn_14 hurla_vco

* wire estimates
cwire_nbias nbias vss 2f
cwire_vfb vfb vss 3f
cwire_pwmp pwmp vss 4f
cwire_pwmn pwmn vss 4f
.ends hurla
