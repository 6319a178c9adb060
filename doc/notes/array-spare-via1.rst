array: via1 enclosure at the spares
===================================

The first GDS failed DRC at all 23 spares (KLayout m2.5, Magic met2.5). A spare's
plate drops to the met1 shield through a via1 at the end of a short met2 stub, and
the stub reached only 0.02 um past the via1 along the wire, where 0.03 um more than
Magic's contact outline is needed. The stub now reaches 0.04 um past it, and the
array has no DRC error.
