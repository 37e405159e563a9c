* TRIM CODE
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* TRIM PINS
* A 1 follows the supply node sup, as the fuse register's level shifters do, through 1 kohm.
ET4 t4s 0 sup 0 {bit4}
ET3 t3s 0 sup 0 {bit3}
ET2 t2s 0 sup 0 {bit2}
ET1 t1s 0 sup 0 {bit1}
ET0 t0s 0 sup 0 {bit0}
RT4 t4s t4 1k
RT3 t3s t3 1k
RT2 t2s t2 1k
RT1 t1s t1 1k
RT0 t0s t0 1k
