.subckt routes VDD VSS PG PC KICK RTOP

* ROUTES BETWEEN BLOCKS
* The top is not drawn, so these stay estimates on every run, the drawn leaves included.
XWPG PG VSS cparasitic c=60f     ; estimate: PG runs to the mirror and the sense
XWPC PC VSS cparasitic c=60f     ; estimate: PC runs to the mirror and the sense
XWK KICK VSS cparasitic c=30f    ; estimate: KICK runs to the start-up
XWR RTOP VSS cparasitic c=30f    ; estimate: RTOP runs to rtrim

* ISOLATED WELLS OF M2
* Magic extracts no well junctions, so the junctions of M2's two isolated p-wells come from the
* kit's isolbox model at the drawn ring size, 44.2 x 15.4 um each. The p-well, its NWell ring and
* the nBuLay are all tied to RTOP, which leaves the nBuLay-to-substrate junction from RTOP to VSS.
XISO1 RTOP RTOP VSS isolbox w=44.2u l=15.4u
XISO2 RTOP RTOP VSS isolbox w=44.2u l=15.4u
.ends routes
