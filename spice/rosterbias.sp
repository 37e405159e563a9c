* RSENSE is the core resistor's top (RTOP) brought out without a switch, for the chip's analog
* test bus at production test.
.subckt rosterbias VDD VSS IOUT0 IOUT1 IOUT2 IOUT3 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TC2 TC1 TC0 RSENSE EN
XCORE VDD VSS PG PC KICK RSENSE EN core
XTRIM VDD VSS RSENSE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TC2 TC1 TC0 rtrim
XSTART VDD VSS PG PC KICK EN startup
XMIRROR VDD VSS PG PC IOUT0 IOUT1 IOUT2 IOUT3 mirror
XROUTES VDD VSS PG PC KICK RSENSE routes
.ends rosterbias
