* TC SWITCH GATES
* rtrim's only DC path runs through one switch of each TC bit. Left to the solver, the gates
* start at 0 V and the first Newton iterations drive the open TC paths past r3_cmc's vmax.
.nodeset v(xtrim.tc0_inverted)={vdd*(1-tcbit0)} v(xtrim.tc0_buffered)={vdd*tcbit0}
+ v(xtrim.tc1_inverted)={vdd*(1-tcbit1)} v(xtrim.tc1_buffered)={vdd*tcbit1}
+ v(xtrim.tc2_inverted)={vdd*(1-tcbit2)} v(xtrim.tc2_buffered)={vdd*tcbit2}
