#ifndef NBTI_MAP_H
#define NBTI_MAP_H

/* The trap map, the registry that holds the maps and the phase-space
   state of an interpreter, and the occupancy helpers of both engines. */

#include <tcl.h>
#include <stdint.h>

#define STEP_S 1e-3                /* one FST step */
#define CACHED_RUNS 256            /* run lengths with stored factors */

#ifndef TCL_SIZE_MAX
typedef int Tcl_Size;
#endif

typedef struct Map {
    int capture;            /* capture-time bins */
    int emission;           /* emission-time bins */
    double *tauc;           /* s */
    double *taue;           /* s */
    double *transient;      /* mV, capture-major */
    double *permanent;      /* mV */
    double *stress;         /* -expm1(-n dt/tauc), n = 1..CACHED_RUNS */
    double *relax;          /* exp(-n dt/taue), n = 1..CACHED_RUNS */
    double *scratch;        /* factors of a longer run */
    double *band;           /* band width by H, filled on first use */
} Map;

typedef struct Registry {
    Tcl_HashTable maps;
    Tcl_HashTable patterns;     /* phase-space step patterns */
    Tcl_HashTable spaces;       /* pre-computed phase spaces */
} Registry;

int Occupancies(const Map *map);
int FindMap(Tcl_Interp *interp, Registry *registry, Tcl_Obj *name, Map **map);
int GetDoubles(Tcl_Interp *interp, Tcl_Obj *list, const char *what, int count,
               int positive, double **values, int *found);
int GetOccupancy(Tcl_Interp *interp, const Map *map, Tcl_Obj *list, double *occupancy);
Tcl_Obj *OccupancyObj(const Map *map, const double *occupancy);
void PutDouble(Tcl_Obj *dict, const char *key, double value);
void FreeMaps(Registry *registry);
int Map_Init(Tcl_Interp *interp, Registry *registry);

#endif
