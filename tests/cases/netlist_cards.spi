* usecap test netlist cards
* ----------------------------------------------------------------
* netlist_cards.spi    One inverter written in two card forms
* ----------------------------------------------------------------

.subckt inv_plain vdd vss i o
Xn o i vss vss sg13_lv_nmos l=0.13um w=2.75um
Xp o i vdd vdd sg13_lv_pmos l=0.13um w=4.75um
.ends inv_plain

* upper case, continuation lines and other number forms
.SUBCKT INV_SPLIT vdd vss
+ i o
XN o i vss vss
* a comment between the lines of a card
+ sg13_lv_nmos w = 2.75e-6 l=130n
XP o i vdd vdd sg13_lv_pmos l=0.13u w=4.75u ; inline comment
.ENDS

.subckt cell_plain vss vdd c2p out
Xcore vdd vss c2p out inv_plain
.ends cell_plain

.subckt cell_split vss vdd c2p out
XCORE vdd vss c2p out INV_SPLIT
.ends cell_split
