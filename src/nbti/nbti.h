#ifndef NBTI_H
#define NBTI_H

/* The two engines' command sets, which nbti.c registers from one init:
   the full switching-trap engine (fst.c) and the phase-space engine
   (psb.c). Both stand on the map and occupancy code of map.c. */

#include "map.h"

int Fst_Init(Tcl_Interp *interp, Registry *registry);
int Psb_Init(Tcl_Interp *interp, Registry *registry);
void PsbFree(Registry *registry);

#endif
