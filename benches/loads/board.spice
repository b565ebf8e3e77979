* ==============================================================================
* board.spice  Board-side feeds of supplies, references and bias
* ==============================================================================

* supply pin: 100 nF off chip, 1 nH and 0.5 ohm to the pin
.subckt board_supply SRC PIN
RS   SRC  DECAP 0.05
CD   DECAP 0     100n
LP   DECAP BOND  1n
RP   BOND PIN    0.5
.ends board_supply

* signal or reference pin: 50 ohm
.subckt board_signal SRC PIN
RS SRC PIN 50
.ends board_signal

* bias current source impedance: 10 Mohm and 1 pF, across the deck's own 10 uA
.subckt board_bias PIN
RP PIN 0 10meg
CP PIN 0 1p
.ends board_bias
