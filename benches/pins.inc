* ============================================================================
* pins.inc : static logic pins through kit buffers
* ============================================================================
* Decks drive code5..code0, cal_in and strobe_in.
xbuf5   trim5   code5      vddl  0  sg13g2_buf_2
xbuf4   trim4   code4      vddl  0  sg13g2_buf_2
xbuf3   trim3   code3      vddl  0  sg13g2_buf_2
xbuf2   trim2   code2      vddl  0  sg13g2_buf_2
xbuf1   trim1   code1      vddl  0  sg13g2_buf_2
xbuf0   trim0   code0      vddl  0  sg13g2_buf_2
xbufcal cal     cal_in     vddl  0  sg13g2_buf_2
xbufstr strobe  strobe_in  vddl  0  sg13g2_buf_2
