* ==============================================================================
* electrode.sp  three-electrode cell, Randles branches
* ==============================================================================
* The sensor source carries ISENS from WE to the solution, and its counter
* reaction returns the same current at CE. The WE pin current is ISENS plus
* the Rct current, so benches that sweep the pin current set ISENS below it.
* A bench that cuts the WE lead moves the WE pad to the pin's side of its
* cut with cpwe=0.

.subckt electrode WE RE CE VSS cdl=2n isens=1u cpwe=2p

* pads and package
CPWE WE VSS {cpwe}
CPRE RE VSS 2p
CPCE CE VSS 2p

* working electrode
RSWE  WE  NWE 1k
RCTWE NWE SOL 10Meg
CDLWE NWE SOL {cdl}
ISWE  NWE SOL {isens}

* counter electrode
RSCE  CE  NCE 1k
RCTCE NCE SOL 10Meg
CDLCE NCE SOL {cdl}
ISCE  SOL NCE {isens}

* reference electrode
RSRE  RE  SOL 1k

.ends electrode
