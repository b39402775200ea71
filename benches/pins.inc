* ============================================================================
* pins.inc : static logic pins through their source impedance
* ============================================================================
* Decks drive code5..code0, cal_in and strobe_in. Held pins need no driver
* cell, and each cell costs as much simulation time as a switch.
rpin5   trim5   code5      1k
rpin4   trim4   code4      1k
rpin3   trim3   code3      1k
rpin2   trim2   code2      1k
rpin1   trim1   code1      1k
rpin0   trim0   code0      1k
rpincal cal     cal_in     1k
rpinstr strobe  strobe_in  1k
