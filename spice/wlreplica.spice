.subckt wlreplica rd go vdd vss

* gated predecode, as in rowdec
xpre_0 rd vdd line_n vdd vss nand2
xpre_1 rd vdd line_n vdd vss nand2
xpre_2 rd vdd line_n vdd vss nand2

* the predecode line carries 16 final gates, one of them live
xgate vss vss line_n select vdd vss nor3
xload_0 vss vss line_n unused_0 vdd vss nor3
xload_1 vss vss line_n unused_1 vdd vss nor3
xload_2 vss vss line_n unused_2 vdd vss nor3
xload_3 vss vss line_n unused_3 vdd vss nor3
xload_4 vss vss line_n unused_4 vdd vss nor3
xload_5 vss vss line_n unused_5 vdd vss nor3
xload_6 vss vss line_n unused_6 vdd vss nor3
xload_7 vss vss line_n unused_7 vdd vss nor3
xload_8 vss vss line_n unused_8 vdd vss nor3
xload_9 vss vss line_n unused_9 vdd vss nor3
xload_10 vss vss line_n unused_10 vdd vss nor3
xload_11 vss vss line_n unused_11 vdd vss nor3
xload_12 vss vss line_n unused_12 vdd vss nor3
xload_13 vss vss line_n unused_13 vdd vss nor3
xload_14 vss vss line_n unused_14 vdd vss nor3

xdrive select go vdd vss wldriver

* Two cells and the sense timer's four read stacks put the access gates of
* four cells on go. The cells keep their bit lines on nodes of their own, so
* they draw no read current while go is high.
xcell_0 open_l0 open_r0 go vdd vss bitcell
xcell_1 open_l1 open_r1 go vdd vss bitcell
cwire_line line_n vss 10f
cwire_go go vss 8f
.ends wlreplica
