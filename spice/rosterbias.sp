.subckt rosterbias VDD VSS IOUT0 IOUT1 IOUT2 IOUT3 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XCORE VDD VSS PG PC KICK RTOP core
XTRIM VDD VSS RTOP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rtrim
XSTART VDD VSS PG PC KICK startup
XMIRROR VDD PG PC IOUT0 IOUT1 IOUT2 IOUT3 mirror
XROUTES VSS PG PC KICK RTOP routes
.ends rosterbias
