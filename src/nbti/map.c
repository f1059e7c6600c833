/* THE TRAP MAP AND ITS OCCUPANCY
   The maps of the registry and the numbers, lists and occupancies that
   both engines read and write. Both engines call this file, and it calls
   neither of them. */

#include "map.h"
#include <errno.h>
#include <math.h>
#include <stdlib.h>
#include <string.h>

static void FreeMap(Map *map)
{
    if (map == NULL) {
        return;
    }
    ckfree((char *)map->tauc);
    ckfree((char *)map->taue);
    ckfree((char *)map->transient);
    ckfree((char *)map->permanent);
    ckfree((char *)map->stress);
    ckfree((char *)map->relax);
    ckfree((char *)map->scratch);
    ckfree((char *)map->band);
    ckfree((char *)map);
}

/* Every map of the registry, freed with the registry. */
void FreeMaps(Registry *registry)
{
    Tcl_HashSearch search;
    Tcl_HashEntry *entry;
    for (entry = Tcl_FirstHashEntry(&registry->maps, &search); entry != NULL;
         entry = Tcl_NextHashEntry(&search)) {
        FreeMap((Map *)Tcl_GetHashValue(entry));
    }
    Tcl_DeleteHashTable(&registry->maps);
}

int Occupancies(const Map *map)
{
    return map->capture * map->emission + map->capture;
}

int FindMap(Tcl_Interp *interp, Registry *registry, Tcl_Obj *name, Map **map)
{
    Tcl_HashEntry *entry = Tcl_FindHashEntry(&registry->maps, Tcl_GetString(name));
    if (entry == NULL) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("no trap map '%s' is loaded", Tcl_GetString(name)));
        return TCL_ERROR;
    }
    *map = (Map *)Tcl_GetHashValue(entry);
    return TCL_OK;
}

/* Positive finite numbers of a list, COUNT of them or any count above 0. */
/* A number read from its text with strtod where the text holds only
   decimal digits, signs, points and exponents: Tcl's own reading of a
   17-digit number takes several microseconds, and a phase space holds
   196,608 of them. Both round correctly, so they give the same double.
   Any other text, and a value already held as a number, goes to Tcl. */
static int ReadDouble(Tcl_Obj *obj, double *value)
{
    static const Tcl_ObjType *doubleType = NULL;
    if (doubleType == NULL) {
        doubleType = Tcl_GetObjType("double");
    }
    if (obj->typePtr != doubleType && obj->bytes != NULL && obj->length > 0
        && (size_t)obj->length == strspn(obj->bytes, "0123456789.eE+-")) {
        char *end;
        errno = 0;
        *value = strtod(obj->bytes, &end);
        if (*end == '\0' && errno == 0) {
            return TCL_OK;
        }
    }
    return Tcl_GetDoubleFromObj(NULL, obj, value);
}

int GetDoubles(Tcl_Interp *interp, Tcl_Obj *list, const char *what, int count,
               int positive, double **values, int *found)
{
    Tcl_Size size;
    Tcl_Obj **items;
    double *result;
    if (Tcl_ListObjGetElements(interp, list, &size, &items) != TCL_OK) {
        return TCL_ERROR;
    }
    if (count >= 0 && size != count) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("%s holds %d values, where %d are needed",
                                               what, (int)size, count));
        return TCL_ERROR;
    }
    if (size == 0) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("%s is empty", what));
        return TCL_ERROR;
    }
    result = (double *)ckalloc(sizeof(double) * size);
    for (Tcl_Size index = 0; index < size; index++) {
        if (ReadDouble(items[index], &result[index]) != TCL_OK
            || !isfinite(result[index]) || result[index] < 0.0
            || (positive && result[index] <= 0.0)) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("%s value %d, '%s', is not a %s number",
                                                   what, (int)index + 1, Tcl_GetString(items[index]),
                                                   positive ? "positive" : "non-negative"));
            ckfree((char *)result);
            return TCL_ERROR;
        }
    }
    *values = result;
    if (found != NULL) {
        *found = (int)size;
    }
    return TCL_OK;
}

static void FillFactors(Map *map)
{
    int nc = map->capture, ne = map->emission;
    for (int run = 1; run <= CACHED_RUNS; run++) {
        double seconds = run * STEP_S;
        for (int i = 0; i < nc; i++) {
            map->stress[(run - 1) * nc + i] = -expm1(-seconds / map->tauc[i]);
        }
        for (int j = 0; j < ne; j++) {
            map->relax[(run - 1) * ne + j] = exp(-seconds / map->taue[j]);
        }
    }
}

/* nbti::map create NAME TAUC TAUE TRANSIENT PERMANENT | delete NAME | names */
static int MapCmd(ClientData clientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    Registry *registry = (Registry *)clientData;
    const char *verb;
    if (objc < 2) {
        Tcl_WrongNumArgs(interp, 1, objv, "create|delete|names ?arg ...?");
        return TCL_ERROR;
    }
    verb = Tcl_GetString(objv[1]);
    if (strcmp(verb, "create") == 0) {
        Map *map;
        int nc, ne, isNew;
        Tcl_HashEntry *entry;
        if (objc != 7) {
            Tcl_WrongNumArgs(interp, 2, objv, "NAME TAUC TAUE TRANSIENT PERMANENT");
            return TCL_ERROR;
        }
        map = (Map *)ckalloc(sizeof(Map));
        memset(map, 0, sizeof(Map));
        if (GetDoubles(interp, objv[3], "capture-time list", -1, 1, &map->tauc, &nc) != TCL_OK
            || GetDoubles(interp, objv[4], "emission-time list", -1, 1, &map->taue, &ne) != TCL_OK) {
            FreeMap(map);
            return TCL_ERROR;
        }
        map->capture = nc;
        map->emission = ne;
        if (GetDoubles(interp, objv[5], "transient amplitude list", nc * ne, 0, &map->transient, NULL) != TCL_OK
            || GetDoubles(interp, objv[6], "permanent amplitude list", nc, 0, &map->permanent, NULL) != TCL_OK) {
            FreeMap(map);
            return TCL_ERROR;
        }
        map->stress = (double *)ckalloc(sizeof(double) * CACHED_RUNS * nc);
        map->relax = (double *)ckalloc(sizeof(double) * CACHED_RUNS * ne);
        map->scratch = (double *)ckalloc(sizeof(double) * (nc + ne));
        FillFactors(map);
        entry = Tcl_CreateHashEntry(&registry->maps, Tcl_GetString(objv[2]), &isNew);
        if (!isNew) {
            FreeMap((Map *)Tcl_GetHashValue(entry));
        }
        Tcl_SetHashValue(entry, map);
        Tcl_SetObjResult(interp, objv[2]);
        return TCL_OK;
    }
    if (strcmp(verb, "delete") == 0) {
        Tcl_HashEntry *entry;
        if (objc != 3) {
            Tcl_WrongNumArgs(interp, 2, objv, "NAME");
            return TCL_ERROR;
        }
        entry = Tcl_FindHashEntry(&registry->maps, Tcl_GetString(objv[2]));
        if (entry != NULL) {
            FreeMap((Map *)Tcl_GetHashValue(entry));
            Tcl_DeleteHashEntry(entry);
        }
        return TCL_OK;
    }
    if (strcmp(verb, "names") == 0) {
        Tcl_Obj *result = Tcl_NewListObj(0, NULL);
        Tcl_HashSearch search;
        for (Tcl_HashEntry *entry = Tcl_FirstHashEntry(&registry->maps, &search); entry != NULL;
             entry = Tcl_NextHashEntry(&search)) {
            Tcl_ListObjAppendElement(NULL, result,
                                     Tcl_NewStringObj(Tcl_GetHashKey(&registry->maps, entry), -1));
        }
        Tcl_SetObjResult(interp, result);
        return TCL_OK;
    }
    Tcl_SetObjResult(interp, Tcl_ObjPrintf("unknown map verb '%s': create, delete or names", verb));
    return TCL_ERROR;
}

int GetOccupancy(Tcl_Interp *interp, const Map *map, Tcl_Obj *list, double *occupancy)
{
    Tcl_Size size;
    Tcl_Obj **items;
    int bins = Occupancies(map);
    if (Tcl_ListObjGetElements(NULL, list, &size, &items) != TCL_OK || size != bins) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("an occupancy of this map holds %d values", bins));
        return TCL_ERROR;
    }
    for (int k = 0; k < bins; k++) {
        if (Tcl_GetDoubleFromObj(NULL, items[k], &occupancy[k]) != TCL_OK
            || !(occupancy[k] >= 0.0 && occupancy[k] <= 1.0)) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("occupancy value %d, '%s', is not a number from 0 to 1",
                                                   k + 1, Tcl_GetString(items[k])));
            return TCL_ERROR;
        }
    }
    return TCL_OK;
}

Tcl_Obj *OccupancyObj(const Map *map, const double *occupancy)
{
    int bins = Occupancies(map);
    Tcl_Obj **items = (Tcl_Obj **)ckalloc(sizeof(Tcl_Obj *) * bins);
    Tcl_Obj *result;
    for (int k = 0; k < bins; k++) {
        items[k] = Tcl_NewDoubleObj(occupancy[k]);
    }
    result = Tcl_NewListObj(bins, items);
    ckfree((char *)items);
    return result;
}

void PutDouble(Tcl_Obj *dict, const char *key, double value)
{
    Tcl_DictObjPut(NULL, dict, Tcl_NewStringObj(key, -1), Tcl_NewDoubleObj(value));
}

int Map_Init(Tcl_Interp *interp, Registry *registry)
{
    Tcl_InitHashTable(&registry->maps, TCL_STRING_KEYS);
    Tcl_CreateObjCommand(interp, "::nbti::map", MapCmd, registry, NULL);
    return TCL_OK;
}
