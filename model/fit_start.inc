* ============================================================================
* fit_start.inc : starting point of the bias block's operating point
* ============================================================================
* Without a guess the bias block needs dynamic gmin stepping, some 500
* Newton iterations, in every deck. These levels follow the typical, slow
* and fast corners' solutions, linear in the temperature (celsius, set by
* model/fit.py), close enough for Newton's method alone.
.nodeset v(xbias.pgate)={vdd-0.374+0.00108*(celsius-27)}
.nodeset v(xbias.xcore.ngate)={0.34-0.00025*(celsius-27)}
.nodeset v(xbias.xcore.rtop)={vdd-0.067-0.00023*(celsius-27)}
.nodeset v(xbias.xcore.pmid1)={vdd-0.038-0.00012*(celsius-27)}
.nodeset v(xbias.xcore.pmid2)={vdd-0.099-0.00034*(celsius-27)}
.nodeset v(xbias.xcore.nmid1)={0.185+0.00079*(celsius-27)}
.nodeset v(xbias.xcore.nmid2)={0.197+0.00093*(celsius-27)}
.nodeset v(xbias.xcore.omid1)={0.193+0.00091*(celsius-27)}
.nodeset v(xbias.xcore.omid2)={0.193+0.00091*(celsius-27)}
.nodeset v(xbias.xcore.omid3)={0.193+0.00091*(celsius-27)}
.nodeset v(xbias.xcore.pullup)={vdd-0.222-0.00078*(celsius-27)}
.nodeset v(xbias.xcore.kick)=0.015 v(xbias.xcore.kickmid)=0.025
.nodeset v(xbias.xbuf.diode)={0.264-0.00052*(celsius-27)}
.nodeset v(xbias.xbuf.tail)={vcm/2+0.428-0.00073*(celsius-27)}
.nodeset v(xbias.xbuf.leak)={0.296+0.00072*(celsius-27)}
.nodeset v(xbias.xbuf.vref)={vcm/2}
