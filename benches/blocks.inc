* BLOCKS AS IN THE TOP
* VCORE reads the core's own supply current, both branches. VKICK and VPG read
* every current that the start-up injects into the core.
VCORE vdd vdd_core 0
XCORE vdd_core 0 pg pc kick rsense en core
XTRIM vdd 0 rsense t4 t3 t2 t1 t0 c2 c1 c0 rtrim
XSTART vdd 0 pg_start pc kick_start en startup
VKICK kick_start kick 0
VPG pg_start pg 0
XMIRROR vdd 0 pg pc o0 o1 o2 o3 mirror
XROUTES vdd 0 pg pc kick rsense routes
