* TEMPERATURE-COEFFICIENT CODE
* tc is the code on TC2..TC0; code 4 is the mid code.
.param tcbit2={floor(tc/4)} tcbit1={floor(tc/2)-2*floor(tc/4)} tcbit0={tc-2*floor(tc/2)}

* TC PINS
* A 1 follows the supply node sup, as the fuse register's level shifters do, through 1 kohm.
EC2 c2s 0 sup 0 {tcbit2}
EC1 c1s 0 sup 0 {tcbit1}
EC0 c0s 0 sup 0 {tcbit0}
RC2 c2s c2 1k
RC1 c1s c1 1k
RC0 c0s c0 1k
