* EN PIN
* Held high from the supply node sup through 1 kohm, as the trim pins are driven.
REN sup en 1k
