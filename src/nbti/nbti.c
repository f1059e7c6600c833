/* PACKAGE
   One registry an interpreter, and the command sets of the map (map.c),
   the full switching-trap engine (fst.c) and the phase-space engine
   (psb.c) registered on it. */

#include "nbti.h"

static void DeleteRegistry(ClientData clientData, Tcl_Interp *interp)
{
    Registry *registry = (Registry *)clientData;
    (void)interp;
    FreeMaps(registry);
    PsbFree(registry);
    ckfree((char *)registry);
}

int Nbti_Init(Tcl_Interp *interp)
{
    Registry *registry;
    if (Tcl_InitStubs(interp, "8.6", 0) == NULL) {
        return TCL_ERROR;
    }
    registry = (Registry *)ckalloc(sizeof(Registry));
    if (Map_Init(interp, registry) != TCL_OK || Fst_Init(interp, registry) != TCL_OK
        || Psb_Init(interp, registry) != TCL_OK) {
        return TCL_ERROR;
    }
    Tcl_SetAssocData(interp, "nbti", DeleteRegistry, registry);
    return Tcl_PkgProvide(interp, "nbti", "0.1");
}
