* board.inc
*------------------------------------------------------------
* sensor source and external network of the board
*------------------------------------------------------------
* The deck supplies the sensor EMF on its DC level (node emf).

RSRC  emf  vin  100k
CVIN  vin  0    10p
C1    cset 0    33u
CAOUT aout 0    10p
C2    aout cin  330n
CCIN  cin  0    10p
R3    cin  vctr 22meg

* The operating point can fail along the rhigh string without a hint,
* so AOUT and CSET start at the sensor level they settle to.
.nodeset v(aout)={vsens} v(cset)={vsens}
