.subckt routes VSS PG PC KICK RTOP

* ROUTES BETWEEN BLOCKS
* The top is not drawn, so these stay estimates on every run, the drawn leaves included.
XWPG PG VSS cparasitic c=60f     ; estimate: PG runs to the mirror and the sense
XWPC PC VSS cparasitic c=60f     ; estimate: PC runs to the mirror and the sense
XWK KICK VSS cparasitic c=30f    ; estimate: KICK runs to the start-up
XWR RTOP VSS cparasitic c=30f    ; estimate: RTOP runs to rtrim
.ends routes
