* behavioural stand-in for the sense amplifier, for testing the offset and resolve testbenches only
*
* The holds follow COL through ideal switches while S1 or S2 is high. While RESET
* is low, OUTP is high when HOLD1 is below HOLD2 plus the offset, and OUTN
* otherwise. Three parameters of the including deck set its faults:
*   standin_offset  the offset in V
*   standin_kick    the step that HOLD1 takes as evaluation starts, before the decision
*   standin_memory  the shift of the threshold by the previous decision, + after OUTP
.subckt senseamp COL S1 S2 RESET IREF OUTP OUTN AVDD AGND
.model sample sw vt=1.65 vh=0 ron=10 roff=1e15
.model hold sw vt=0.5 vh=0 ron=10 roff=1e15
Ssample1 COL HOLD1 S1 AGND sample
Ssample2 COL HOLD2 S2 AGND sample
CH1 HOLD1 AGND 100f
CH2 HOLD2 AGND 100f
Rref IREF AVDD 1k

* 1 while evaluating, 0 in reset
Beval EVAL AGND v = 0.5 * (1 - tanh((v(RESET) - 1.65) / 0.05))
* the kick comes through 1 fF, with 1 fF on HOLD2 as well so that the holds stay equal
Bkick KICK AGND v = v(EVAL) * standin_kick * 101
Ckick KICK HOLD1 1f
Cbalance HOLD2 AGND 1f

* previous decision: LAST follows the outputs while evaluating, PREVIOUS follows LAST in reset
Bdecision DECISION AGND v = tanh((v(OUTP) - v(OUTN)) / 0.1)
Slast DECISION LAST EVAL AGND hold
Clast LAST AGND 1p
Rlast LAST AGND 1e15
Bresetting RESETTING AGND v = 1 - v(EVAL)
Sprevious LAST PREVIOUS RESETTING AGND hold
Cprevious PREVIOUS AGND 1f
Rprevious PREVIOUS AGND 1e15

Bthreshold THRESHOLD AGND v = v(HOLD2) + standin_offset + standin_memory * v(PREVIOUS) - v(HOLD1)
BOUTP OUTP AGND v = v(AVDD) * v(EVAL) * 0.5 * (1 + tanh(v(THRESHOLD) / 1e-6))
BOUTN OUTN AGND v = v(AVDD) * v(EVAL) * 0.5 * (1 - tanh(v(THRESHOLD) / 1e-6))
.ends senseamp
