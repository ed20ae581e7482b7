.subckt column bl br wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n vpre vdd vss
xcell0 bl br wl0 vdd vss bitcell
xcell1 bl br wl1 vdd vss bitcell
xcell2 bl br wl2 vdd vss bitcell
xcell3 bl br wl3 vdd vss bitcell
xcell4 bl br wl4 vdd vss bitcell
xcell5 bl br wl5 vdd vss bitcell
xcell6 bl br wl6 vdd vss bitcell
xcell7 bl br wl7 vdd vss bitcell
xcell8 bl br wl8 vdd vss bitcell
xcell9 bl br wl9 vdd vss bitcell
xcell10 bl br wl10 vdd vss bitcell
xcell11 bl br wl11 vdd vss bitcell
xcell12 bl br wl12 vdd vss bitcell
xcell13 bl br wl13 vdd vss bitcell
xcell14 bl br wl14 vdd vss bitcell
xcell15 bl br wl15 vdd vss bitcell
xprecharge bl br pre_n vpre colprecharge

.ends
