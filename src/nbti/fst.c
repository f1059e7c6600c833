/* THE FULL SWITCHING-TRAP ENGINE
   Seeded waveforms stepped a millisecond run at a time over every bin
   of the trap map, and the map generator. */

#include "nbti.h"
#include <errno.h>
#include <stdio.h>
#include <math.h>
#include <stdint.h>
#include <stdlib.h>
#include <string.h>

#define GAMMA 0x9e3779b97f4a7c15ULL
#define WEEK_MS 604800000LL        /* longest lumped waveform */
#define CHUNK_MS 65536             /* lumped milliseconds drawn at once */
#define DAY_MS 86400000LL          /* one progress line a simulated day */


/* SEEDED GENERATOR */
/* SplitMix64, by the same steps as the Tcl waveforms (doc/method.md). */

static uint64_t Mix(uint64_t z)
{
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    return z ^ (z >> 31);
}

static uint64_t StreamKey(uint64_t seed, uint64_t stream)
{
    return Mix(seed + (stream + 1) * GAMMA);
}

static double Draw(uint64_t key, uint64_t index)
{
    return (double)(Mix(key + (index + 1) * GAMMA) >> 11) * 0x1p-53;
}

/* OCCUPANCY UPDATES */
/* Occupancy holds the transient bins, capture-major, then the permanent
   bins. A stress run of n ms moves every bin towards 1 with its capture
   time and a relaxation run moves transient bins towards 0 with their
   emission time; permanent bins only capture. */

typedef struct Track {
    int64_t from;           /* first ms of the tracked window, or -1 */
    double peak;            /* largest total shift seen in the window */
    int seen;
} Track;

typedef struct Counts {
    double updates;         /* bin updates */
} Counts;

static const double *StressFactors(Map *map, int64_t run)
{
    if (run <= CACHED_RUNS) {
        return map->stress + (run - 1) * map->capture;
    }
    for (int i = 0; i < map->capture; i++) {
        map->scratch[i] = -expm1(-(double)run * STEP_S / map->tauc[i]);
    }
    return map->scratch;
}

static const double *RelaxFactors(Map *map, int64_t run)
{
    if (run <= CACHED_RUNS) {
        return map->relax + (run - 1) * map->emission;
    }
    for (int j = 0; j < map->emission; j++) {
        map->scratch[map->capture + j] = exp(-(double)run * STEP_S / map->taue[j]);
    }
    return map->scratch + map->capture;
}

static void ApplyRun(Map *map, double *occupancy, int level, int64_t run, Counts *counts)
{
    int nc = map->capture, ne = map->emission;
    if (level) {
        const double *grow = StressFactors(map, run);
        double *permanent = occupancy + nc * ne;
        for (int i = 0; i < nc; i++) {
            double factor = grow[i];
            double *row = occupancy + i * ne;
            for (int j = 0; j < ne; j++) {
                row[j] += (1.0 - row[j]) * factor;
            }
            permanent[i] += (1.0 - permanent[i]) * factor;
        }
        counts->updates += nc * ne + nc;
    } else {
        const double *keep = RelaxFactors(map, run);
        for (int i = 0; i < nc; i++) {
            double *row = occupancy + i * ne;
            for (int j = 0; j < ne; j++) {
                row[j] *= keep[j];
            }
        }
        counts->updates += nc * ne;
    }
}

static void Shifts(const Map *map, const double *occupancy, double *permanent, double *transient)
{
    int nc = map->capture, ne = map->emission;
    double sum = 0.0;
    for (int k = 0; k < nc * ne; k++) {
        sum += map->transient[k] * occupancy[k];
    }
    *transient = sum;
    sum = 0.0;
    for (int i = 0; i < nc; i++) {
        sum += map->permanent[i] * occupancy[nc * ne + i];
    }
    *permanent = sum;
}

static void Observe(const Map *map, const double *occupancy, Track *track)
{
    double permanent, transient;
    Shifts(map, occupancy, &permanent, &transient);
    if (!track->seen || permanent + transient > track->peak) {
        track->peak = permanent + transient;
    }
    track->seen = 1;
}

/* WAVEFORMS */

typedef struct Source {
    int kind;               /* 0 lumped, 1 periodic, 2 constant */
    double probability;
    uint64_t key;
    int64_t cycle, periods, high;
    int level;
} Source;

typedef struct Waveform {
    int lumped;
    int markov;             /* a binary Markov chain stepped each ms */
    int64_t cycle;          /* periodic: one cycle in ms */
    double p10, p01;        /* markov: per-ms chances of leaving on and off */
    int64_t relax;          /* markov: ms added to every off run */
    uint64_t chainKey;
    char *gate;             /* markov: '1' for each active minute, or NULL */
    int64_t gateMinutes;
    int runCount;
    int *levels;
    int64_t *lengths;
    int sourceCount;
    Source *sources;
    unsigned char *truth;
} Waveform;

static void FreeWaveform(Waveform *waveform)
{
    ckfree((char *)waveform->levels);
    ckfree((char *)waveform->lengths);
    ckfree((char *)waveform->sources);
    ckfree((char *)waveform->truth);
    ckfree((char *)waveform->gate);
}

static int DictValue(Tcl_Interp *interp, Tcl_Obj *dict, const char *key, const char *what, Tcl_Obj **value)
{
    Tcl_Obj *keyObj = Tcl_NewStringObj(key, -1);
    int code;
    Tcl_IncrRefCount(keyObj);
    code = Tcl_DictObjGet(interp, dict, keyObj, value);
    Tcl_DecrRefCount(keyObj);
    if (code != TCL_OK) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("%s is not a dictionary", what));
        return TCL_ERROR;
    }
    if (*value == NULL) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("%s has no %s", what, key));
        return TCL_ERROR;
    }
    return TCL_OK;
}

static int DictCount(Tcl_Interp *interp, Tcl_Obj *dict, const char *key, const char *what,
                     Tcl_WideInt least, Tcl_WideInt *result)
{
    Tcl_Obj *value;
    if (DictValue(interp, dict, key, what, &value) != TCL_OK) {
        return TCL_ERROR;
    }
    if (Tcl_GetWideIntFromObj(NULL, value, result) != TCL_OK || *result < least) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("%s has %s '%s', which is not a whole number of at least %lld",
                                               what, key, Tcl_GetString(value), (long long)least));
        return TCL_ERROR;
    }
    return TCL_OK;
}

static int GetSeed(Tcl_Interp *interp, Tcl_Obj *value, uint64_t *seed)
{
    const char *text = Tcl_GetString(value);
    char *end;
    unsigned long long number;
    errno = 0;
    number = strtoull(text, &end, 10);
    /* a leading zero is refused, because Tcl would read the seed as octal */
    if (*text == '\0' || *text == '-' || *text == '+' || *end != '\0' || errno == ERANGE
        || (text[0] == '0' && text[1] != '\0')) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("seed '%s' is not a whole number below 2^64", text));
        return TCL_ERROR;
    }
    *seed = (uint64_t)number;
    return TCL_OK;
}

static int ParsePeriodic(Tcl_Interp *interp, Tcl_Obj *description, Waveform *waveform)
{
    Tcl_Obj *runs, **items;
    Tcl_Size count;
    Tcl_WideInt cycle, total = 0;
    if (DictCount(interp, description, "cycle", "periodic waveform", 1, &cycle) != TCL_OK
        || DictValue(interp, description, "runs", "periodic waveform", &runs) != TCL_OK) {
        return TCL_ERROR;
    }
    if (Tcl_ListObjGetElements(NULL, runs, &count, &items) != TCL_OK || count == 0 || count % 2) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("periodic waveform runs are not a list of level and length pairs", -1));
        return TCL_ERROR;
    }
    waveform->cycle = cycle;
    waveform->runCount = (int)(count / 2);
    waveform->levels = (int *)ckalloc(sizeof(int) * waveform->runCount);
    waveform->lengths = (int64_t *)ckalloc(sizeof(int64_t) * waveform->runCount);
    for (int run = 0; run < waveform->runCount; run++) {
        Tcl_WideInt level, length;
        if (Tcl_GetWideIntFromObj(NULL, items[2 * run], &level) != TCL_OK || (level != 0 && level != 1)) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("periodic waveform run %d has level '%s', where a level is 0 or 1",
                                                   run + 1, Tcl_GetString(items[2 * run])));
            return TCL_ERROR;
        }
        if (Tcl_GetWideIntFromObj(NULL, items[2 * run + 1], &length) != TCL_OK || length < 1
            || length > cycle - total) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("periodic waveform run %d has length '%s' ms, which is not a positive whole number within its cycle of %lld ms",
                                                   run + 1, Tcl_GetString(items[2 * run + 1]), (long long)cycle));
            return TCL_ERROR;
        }
        waveform->levels[run] = (int)level;
        waveform->lengths[run] = length;
        total += length;
    }
    if (total != cycle) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("periodic waveform runs add up to %lld ms, not its cycle of %lld ms",
                                               (long long)total, (long long)cycle));
        return TCL_ERROR;
    }
    return TCL_OK;
}

static int ParseSource(Tcl_Interp *interp, Tcl_Obj *description, const char *variable,
                       uint64_t seed, Source *source)
{
    Tcl_Obj *kind, *value;
    char what[96];
    const char *name;
    snprintf(what, sizeof(what), "source %.64s", variable);
    if (DictValue(interp, description, "kind", what, &kind) != TCL_OK) {
        return TCL_ERROR;
    }
    name = Tcl_GetString(kind);
    if (strcmp(name, "lumped") == 0) {
        Tcl_WideInt stream;
        source->kind = 0;
        if (DictValue(interp, description, "probability", what, &value) != TCL_OK) {
            return TCL_ERROR;
        }
        if (Tcl_GetDoubleFromObj(NULL, value, &source->probability) != TCL_OK
            || !(source->probability >= 0.0 && source->probability <= 1.0)) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("%s has probability '%s', outside 0 to 1", what, Tcl_GetString(value)));
            return TCL_ERROR;
        }
        if (DictCount(interp, description, "stream", what, 0, &stream) != TCL_OK) {
            return TCL_ERROR;
        }
        source->key = StreamKey(seed, (uint64_t)stream);
        return TCL_OK;
    }
    if (strcmp(name, "periodic") == 0) {
        Tcl_WideInt cycle, periods, high;
        source->kind = 1;
        if (DictCount(interp, description, "cycle", what, 1, &cycle) != TCL_OK
            || DictCount(interp, description, "periods", what, 1, &periods) != TCL_OK
            || DictCount(interp, description, "high", what, 0, &high) != TCL_OK) {
            return TCL_ERROR;
        }
        /* the period arithmetic multiplies cycle by periods */
        if (cycle >= ((Tcl_WideInt)1 << 30)) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("%s has a cycle of %lld ms, where at most 2^30 - 1 is taken",
                                                   what, (long long)cycle));
            return TCL_ERROR;
        }
        if (periods > cycle || high > cycle / periods) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("%s has %lld periods of %lld ms high in a cycle of %lld ms",
                                                   what, (long long)periods, (long long)high, (long long)cycle));
            return TCL_ERROR;
        }
        source->cycle = cycle;
        source->periods = periods;
        source->high = high;
        return TCL_OK;
    }
    if (strcmp(name, "constant") == 0) {
        Tcl_WideInt level;
        source->kind = 2;
        if (DictCount(interp, description, "level", what, 0, &level) != TCL_OK || level > 1) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("%s has a level other than 0 or 1", what));
            return TCL_ERROR;
        }
        source->level = (int)level;
        return TCL_OK;
    }
    Tcl_SetObjResult(interp, Tcl_ObjPrintf("%s is of kind '%s', not lumped, periodic or constant", what, name));
    return TCL_ERROR;
}

static int ParseLumped(Tcl_Interp *interp, Tcl_Obj *description, Waveform *waveform)
{
    Tcl_Obj *seedObj, *variables, *truth, *sources, **names, **bits;
    Tcl_Size count, size;
    uint64_t seed;
    if (DictValue(interp, description, "seed", "lumped waveform", &seedObj) != TCL_OK
        || GetSeed(interp, seedObj, &seed) != TCL_OK
        || DictValue(interp, description, "variables", "lumped waveform", &variables) != TCL_OK
        || DictValue(interp, description, "truth", "lumped waveform", &truth) != TCL_OK
        || DictValue(interp, description, "sources", "lumped waveform", &sources) != TCL_OK) {
        return TCL_ERROR;
    }
    if (Tcl_ListObjGetElements(NULL, variables, &count, &names) != TCL_OK || count > 16) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("lumped waveform variables are not a list of at most 16 names", -1));
        return TCL_ERROR;
    }
    if (Tcl_ListObjGetElements(NULL, truth, &size, &bits) != TCL_OK || size != ((Tcl_Size)1 << count)) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("lumped waveform truth table has %d entries, where %d variables need %d",
                                               (int)size, (int)count, 1 << count));
        return TCL_ERROR;
    }
    waveform->lumped = 1;
    waveform->sourceCount = (int)count;
    waveform->sources = (Source *)ckalloc(sizeof(Source) * (count ? count : 1));
    waveform->truth = (unsigned char *)ckalloc(size);
    for (Tcl_Size index = 0; index < size; index++) {
        int bit;
        if (Tcl_GetIntFromObj(NULL, bits[index], &bit) != TCL_OK || (bit != 0 && bit != 1)) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("lumped waveform truth entry %d is '%s', where a level is 0 or 1",
                                                   (int)index, Tcl_GetString(bits[index])));
            return TCL_ERROR;
        }
        waveform->truth[index] = (unsigned char)bit;
    }
    {
        Tcl_Size named;
        if (Tcl_DictObjSize(NULL, sources, &named) != TCL_OK || named != count) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("lumped waveform has %d sources for %d variables", (int)named, (int)count));
            return TCL_ERROR;
        }
    }
    for (Tcl_Size index = 0; index < count; index++) {
        Tcl_Obj *source;
        if (Tcl_DictObjGet(NULL, sources, names[index], &source) != TCL_OK || source == NULL) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("lumped waveform has no source for variable %s", Tcl_GetString(names[index])));
            return TCL_ERROR;
        }
        if (ParseSource(interp, source, Tcl_GetString(names[index]), seed, &waveform->sources[index]) != TCL_OK) {
            return TCL_ERROR;
        }
    }
    return TCL_OK;
}

static int DictChance(Tcl_Interp *interp, Tcl_Obj *dict, const char *key, double *result)
{
    Tcl_Obj *value;
    if (DictValue(interp, dict, key, "Markov waveform", &value) != TCL_OK) {
        return TCL_ERROR;
    }
    if (Tcl_GetDoubleFromObj(NULL, value, result) != TCL_OK || !(*result > 0.0 && *result < 1.0)) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("Markov waveform has %s '%s', which is not a probability strictly between 0 and 1",
                                               key, Tcl_GetString(value)));
        return TCL_ERROR;
    }
    return TCL_OK;
}

/* {class markov seed N stream S p10 P p01 Q relax MS ?gate BITS?}: on goes
   off with chance P10 and off goes on with P01 at each millisecond, and
   every off run is MS longer. A gate holds one character a minute, and the
   level is low in a minute whose character is 0. */
static int ParseMarkov(Tcl_Interp *interp, Tcl_Obj *description, Waveform *waveform)
{
    Tcl_Obj *seedObj, *gate;
    Tcl_WideInt stream, relax;
    uint64_t seed;
    if (DictValue(interp, description, "seed", "Markov waveform", &seedObj) != TCL_OK
        || GetSeed(interp, seedObj, &seed) != TCL_OK
        || DictCount(interp, description, "stream", "Markov waveform", 0, &stream) != TCL_OK
        || DictChance(interp, description, "p10", &waveform->p10) != TCL_OK
        || DictChance(interp, description, "p01", &waveform->p01) != TCL_OK
        || DictCount(interp, description, "relax", "Markov waveform", 0, &relax) != TCL_OK) {
        return TCL_ERROR;
    }
    if (relax > 3600000) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("Markov waveform adds %lld ms to every off run, where at most one hour is taken",
                                               (long long)relax));
        return TCL_ERROR;
    }
    waveform->markov = 1;
    waveform->relax = relax;
    waveform->chainKey = StreamKey(seed, (uint64_t)stream);
    {
        Tcl_Obj *key = Tcl_NewStringObj("gate", -1);
        Tcl_IncrRefCount(key);
        if (Tcl_DictObjGet(NULL, description, key, &gate) != TCL_OK) {
            gate = NULL;
        }
        Tcl_DecrRefCount(key);
    }
    if (gate != NULL) {
        Tcl_Size length;
        const char *bits = Tcl_GetStringFromObj(gate, &length);
        if (length == 0 || (Tcl_Size)strspn(bits, "01") != length) {
            Tcl_SetObjResult(interp, Tcl_NewStringObj("Markov waveform gate is not a string of 0 and 1, one a minute", -1));
            return TCL_ERROR;
        }
        waveform->gate = (char *)ckalloc((size_t)length + 1);
        memcpy(waveform->gate, bits, (size_t)length + 1);
        waveform->gateMinutes = length;
    }
    return TCL_OK;
}

static int ParseWaveform(Tcl_Interp *interp, Tcl_Obj *description, Waveform *waveform)
{
    Tcl_Obj *kind;
    const char *name;
    memset(waveform, 0, sizeof(Waveform));
    if (DictValue(interp, description, "class", "waveform", &kind) != TCL_OK) {
        return TCL_ERROR;
    }
    name = Tcl_GetString(kind);
    if (strcmp(name, "periodic") == 0) {
        return ParsePeriodic(interp, description, waveform);
    }
    if (strcmp(name, "lumped") == 0) {
        return ParseLumped(interp, description, waveform);
    }
    if (strcmp(name, "markov") == 0) {
        return ParseMarkov(interp, description, waveform);
    }
    Tcl_SetObjResult(interp, Tcl_ObjPrintf("waveform class '%s' is not periodic, lumped or markov", name));
    return TCL_ERROR;
}

static int64_t PeriodStart(const Source *source, int64_t index)
{
    return (2 * index * source->cycle + source->periods) / (2 * source->periods);
}

static int PeriodicLevel(const Source *source, int64_t time)
{
    int64_t phase = time % source->cycle;
    int64_t index = phase * source->periods / source->cycle;
    while (index + 1 < source->periods && PeriodStart(source, index + 1) <= phase) {
        index++;
    }
    while (PeriodStart(source, index) > phase) {
        index--;
    }
    return phase - PeriodStart(source, index) < source->high;
}

/* Levels of milliseconds START to START+COUNT-1 of a lumped waveform. */
static void LumpedBits(const Waveform *waveform, int64_t start, int64_t count, unsigned char *bits)
{
    for (int64_t t = 0; t < count; t++) {
        uint64_t time = (uint64_t)(start + t);
        unsigned index = 0;
        for (int s = 0; s < waveform->sourceCount; s++) {
            const Source *source = &waveform->sources[s];
            int bit;
            switch (source->kind) {
            case 0:
                bit = Draw(source->key, time) < source->probability;
                break;
            case 1:
                bit = PeriodicLevel(source, (int64_t)time);
                break;
            default:
                bit = source->level;
            }
            index = (index << 1) | (unsigned)bit;
        }
        bits[t] = waveform->truth[index];
    }
}

static void PeriodicBits(const Waveform *waveform, int64_t start, int64_t count, unsigned char *bits)
{
    int64_t position = start % waveform->cycle, filled = 0;
    int run = 0;
    while (position >= waveform->lengths[run]) {
        position -= waveform->lengths[run++];
    }
    while (filled < count) {
        int64_t take = waveform->lengths[run] - position;
        if (take > count - filled) {
            take = count - filled;
        }
        memset(bits + filled, waveform->levels[run], (size_t)take);
        filled += take;
        position = 0;
        run = (run + 1) % waveform->runCount;
    }
}

/* MARKOV CHAIN */
/* The chain's state at one ms: 1 on, 0 off, and R from 2 up in the added
   relaxation with R - 1 ms of it left, this one included. Millisecond 0
   draws from the stationary distribution, in which on, off and each added
   ms weigh 1/P10, 1/P01 and 1; every later ms draws once, at its own index
   of the chain's stream, whether the chain leaves its state. */

static int64_t ChainFirst(const Waveform *waveform)
{
    double on = 1.0 / waveform->p10, off = 1.0 / waveform->p01;
    double x = Draw(waveform->chainKey, 0) * (on + (double)waveform->relax + off);
    if (x < on) {
        return 1;
    }
    if (x < on + (double)waveform->relax) {
        int64_t into = (int64_t)floor(x - on);
        if (into > waveform->relax - 1) {
            into = waveform->relax - 1;
        }
        return 1 + waveform->relax - into;
    }
    return 0;
}

static int64_t ChainNext(const Waveform *waveform, int64_t state, int64_t time)
{
    double u;
    if (state >= 2) {
        return state == 2 ? 0 : state - 1;
    }
    u = Draw(waveform->chainKey, (uint64_t)time);
    if (state == 1) {
        return u < waveform->p10 ? (waveform->relax ? 1 + waveform->relax : 0) : 1;
    }
    return u < waveform->p01 ? 1 : 0;
}

/* Levels of milliseconds START to START+COUNT-1. CHAIN holds the state at
   ms START-1, or -1 to replay the chain from ms 0; it is left at the state
   of the last ms. */
static void MarkovBits(const Waveform *waveform, int64_t start, int64_t count, unsigned char *bits, int64_t *chain)
{
    int64_t state = *chain;
    if (start == 0) {
        state = -1;
    } else if (state < 0) {
        state = ChainFirst(waveform);
        for (int64_t time = 1; time < start; time++) {
            state = ChainNext(waveform, state, time);
        }
    }
    for (int64_t t = 0; t < count; t++) {
        int64_t time = start + t;
        state = state < 0 ? ChainFirst(waveform) : ChainNext(waveform, state, time);
        bits[t] = (unsigned char)(state == 1 && (waveform->gate == NULL || waveform->gate[time / 60000] == '1'));
    }
    *chain = state;
}

/* INTEGRATION */

/* Runs of BITS applied one update a run; the window of TRACK is observed
   at each run end inside it. TIME is the ms of bits[0]. */
static void ApplyBits(Map *map, double *occupancy, const unsigned char *bits, int64_t count,
                      int64_t time, Track *track, Counts *counts)
{
    int64_t at = 0;
    while (at < count) {
        int64_t end = at + 1;
        while (end < count && bits[end] == bits[at]) {
            end++;
        }
        ApplyRun(map, occupancy, bits[at], end - at, counts);
        if (track->from >= 0 && time + end >= track->from) {
            Observe(map, occupancy, track);
        }
        at = end;
    }
}

/* Runs of a periodic waveform from ms START for COUNT ms, each run cut
   where the track window begins. */
static void StepPeriodic(Map *map, double *occupancy, const Waveform *waveform, int64_t start,
                         int64_t count, Track *track, Counts *counts)
{
    int64_t position = start % waveform->cycle, time = start, end = start + count;
    int run = 0;
    if (track->from == start) {
        Observe(map, occupancy, track);
    }
    while (position >= waveform->lengths[run]) {
        position -= waveform->lengths[run++];
    }
    while (time < end) {
        int level = waveform->levels[run];
        int64_t take = 0;
        /* runs of one level are joined, also across the cycle's end */
        while (time + take < end && waveform->levels[run] == level) {
            int64_t part = waveform->lengths[run] - position;
            if (part > end - time - take) {
                part = end - time - take;
            }
            if (track->from > time + take && track->from < time + take + part) {
                part = track->from - time - take;
            }
            take += part;
            position += part;
            if (position == waveform->lengths[run]) {
                position = 0;
                run = (run + 1) % waveform->runCount;
            }
            if (time + take == track->from) {
                break;
            }
        }
        ApplyRun(map, occupancy, level, take, counts);
        time += take;
        if (track->from >= 0 && time >= track->from) {
            Observe(map, occupancy, track);
        }
    }
}

/* One cycle composed into the affine map P -> a P + b of every bin, held
   as log a and b, and raised to CYCLES cycles in one update. */
static void RaiseCycles(Map *map, double *occupancy, const Waveform *waveform, int64_t cycles, Counts *counts)
{
    int nc = map->capture, ne = map->emission, bins = nc * ne + nc;
    double *logs = (double *)ckalloc(sizeof(double) * bins);
    double *offsets = (double *)ckalloc(sizeof(double) * bins);
    double *rates = (double *)ckalloc(sizeof(double) * ne);
    double *keeps = (double *)ckalloc(sizeof(double) * ne);
    for (int k = 0; k < bins; k++) {
        logs[k] = 0.0;
        offsets[k] = 0.0;
    }
    for (int run = 0; run < waveform->runCount; run++) {
        double seconds = (double)waveform->lengths[run] * STEP_S;
        if (waveform->levels[run]) {
            for (int i = 0; i < nc; i++) {
                double rate = seconds / map->tauc[i];
                double keep = exp(-rate), grow = -expm1(-rate);
                for (int j = 0; j < ne; j++) {
                    offsets[i * ne + j] = keep * offsets[i * ne + j] + grow;
                    logs[i * ne + j] -= rate;
                }
                offsets[nc * ne + i] = keep * offsets[nc * ne + i] + grow;
                logs[nc * ne + i] -= rate;
            }
        } else {
            for (int j = 0; j < ne; j++) {
                rates[j] = seconds / map->taue[j];
                keeps[j] = exp(-rates[j]);
            }
            for (int i = 0; i < nc; i++) {
                double *offsetRow = offsets + i * ne, *logRow = logs + i * ne;
                for (int j = 0; j < ne; j++) {
                    offsetRow[j] *= keeps[j];
                    logRow[j] -= rates[j];
                }
            }
        }
        counts->updates += bins;
    }
    for (int k = 0; k < bins; k++) {
        double scale, sum;
        if (logs[k] == 0.0) {
            sum = (double)cycles;
            scale = 1.0;
        } else {
            sum = expm1((double)cycles * logs[k]) / expm1(logs[k]);
            scale = exp((double)cycles * logs[k]);
        }
        /* rounding can carry a full bin a few ulp past 1 */
        occupancy[k] = fmin(1.0, scale * occupancy[k] + offsets[k] * sum);
    }
    counts->updates += bins;
    ckfree((char *)logs);
    ckfree((char *)offsets);
    ckfree((char *)rates);
    ckfree((char *)keeps);
}

static void RunPeriodic(Map *map, double *occupancy, const Waveform *waveform, int64_t start,
                        int64_t count, Track *track, Counts *counts)
{
    int64_t end = start + count;
    int64_t fast = track->from >= 0 ? track->from : end;
    int64_t time = start;
    int64_t head = (waveform->cycle - start % waveform->cycle) % waveform->cycle;
    if (fast - time > head + waveform->cycle) {
        int64_t cycles;
        if (head) {
            StepPeriodic(map, occupancy, waveform, time, head, track, counts);
            time += head;
        }
        cycles = (fast - time) / waveform->cycle;
        RaiseCycles(map, occupancy, waveform, cycles, counts);
        time += cycles * waveform->cycle;
    }
    if (time < end) {
        StepPeriodic(map, occupancy, waveform, time, end - time, track, counts);
    }
}

/* Levels of any waveform; CHAIN as for MarkovBits. */
static void WaveformBits(const Waveform *waveform, int64_t start, int64_t count, unsigned char *bits, int64_t *chain)
{
    if (waveform->markov) {
        MarkovBits(waveform, start, count, bits, chain);
    } else if (waveform->lumped) {
        LumpedBits(waveform, start, count, bits);
    } else {
        PeriodicBits(waveform, start, count, bits);
    }
}

/* Lumped and Markov milliseconds drawn a chunk at a time; a chunk also
   ends where the track window begins. A run cut by a chunk edge is two
   updates, which is the same integration to rounding. CHAIN as for
   MarkovBits. */
static void RunDrawn(Map *map, double *occupancy, const Waveform *waveform, int64_t start,
                     int64_t count, Track *track, Counts *counts, int64_t *chain)
{
    unsigned char *bits = (unsigned char *)ckalloc(CHUNK_MS);
    int64_t time = start, end = start + count;
    while (time < end) {
        int64_t take = end - time < CHUNK_MS ? end - time : CHUNK_MS;
        if (track->from > time && track->from < time + take) {
            take = track->from - time;
        }
        WaveformBits(waveform, time, take, bits, chain);
        ApplyBits(map, occupancy, bits, take, time, track, counts);
        time += take;
    }
    ckfree((char *)bits);
}

/* PROGRESS
   A drawn run longer than one day is stepped one simulated day at a time,
   with a line after each day on standard output where -progress gives a
   label: the day, the days of the run and the shifts at its end. The
   count is of simulated time, never of the clock. A periodic run raises
   whole cycles in one update, so it has no days to report. */

static void ProgressLine(const char *label, int64_t day, int64_t days, const Map *map, const double *occupancy)
{
    Tcl_Channel out = Tcl_GetStdChannel(TCL_STDOUT);
    double permanent, transient;
    char line[512];
    if (label == NULL || out == NULL) {
        return;
    }
    Shifts(map, occupancy, &permanent, &transient);
    snprintf(line, sizeof line, "%s: day %lld/%lld simulated, \xce\x94Vth_perm %#.4g mV, \xce\x94Vth_tran %#.4g mV\n",
             label, (long long)day, (long long)days, permanent, transient);
    Tcl_WriteChars(out, line, -1);
    Tcl_Flush(out);
}

/* A drawn run of COUNT ms from START, a day at a time where it is longer
   than a day; LABEL as for ProgressLine, or NULL. */
static void RunDrawnDays(Map *map, double *occupancy, const Waveform *waveform, int64_t start,
                         int64_t count, Track *track, Counts *counts, int64_t *chain, const char *label)
{
    int64_t days = (count + DAY_MS - 1) / DAY_MS, time = start, end = start + count;
    if (count <= DAY_MS) {
        RunDrawn(map, occupancy, waveform, start, count, track, counts, chain);
        return;
    }
    for (int64_t day = 1; time < end; day++) {
        int64_t take = end - time < DAY_MS ? end - time : DAY_MS;
        RunDrawn(map, occupancy, waveform, time, take, track, counts, chain);
        time += take;
        ProgressLine(label, day, days, map, occupancy);
    }
}

/* Refuses a drawn waveform past one week, where the full engine would draw
   every millisecond, and a gated one past its gate. */
static int CheckSpan(Tcl_Interp *interp, const Waveform *waveform, int64_t end)
{
    if ((waveform->lumped || waveform->markov) && end > WEEK_MS) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf(
            "a %s waveform to %lld ms is longer than one week (%lld ms), and the full switching-trap engine draws every millisecond of it; the phase-space engine serves longer missions",
            waveform->markov ? "Markov" : "lumped", (long long)end, (long long)WEEK_MS));
        return TCL_ERROR;
    }
    if (waveform->gate != NULL && end > waveform->gateMinutes * 60000) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("the Markov waveform's gate holds %lld minutes, and ms %lld is past them",
                                               (long long)waveform->gateMinutes, (long long)(end - 1)));
        return TCL_ERROR;
    }
    return TCL_OK;
}

/* nbti::run MAP WAVEFORM START COUNT ?-occupancy LIST? ?-track MS? ?-chain STATE? ?-every MS? ?-progress LABEL?
   A Markov waveform's result holds the chain's state at its last ms, which
   -chain passes on to the run that starts at the next ms. With -every the
   result also holds the shifts at the end of every MS ms, as a list of
   {permanent transient} pairs. With -progress a drawn run longer than a
   day prints a line a simulated day, labelled LABEL (see PROGRESS). */
static int RunCmd(ClientData clientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    Registry *registry = (Registry *)clientData;
    Map *map;
    Waveform waveform;
    Tcl_WideInt start, count, window = 0, every = 0, reported = 0;
    const char *label = NULL;
    double *occupancy;
    Track track = {-1, 0.0, 0};
    Counts counts = {0.0};
    Tcl_Obj *result, *initial = NULL, *boundaries = NULL;
    double permanent, transient;
    int64_t chain = -1;
    int code = TCL_ERROR;
    if (objc < 5 || objc % 2 == 0) {
        Tcl_WrongNumArgs(interp, 1, objv, "MAP WAVEFORM START COUNT ?-occupancy LIST? ?-track MS? ?-chain STATE? ?-every MS? ?-progress LABEL?");
        return TCL_ERROR;
    }
    if (FindMap(interp, registry, objv[1], &map) != TCL_OK) {
        return TCL_ERROR;
    }
    if (Tcl_GetWideIntFromObj(NULL, objv[3], &start) != TCL_OK || start < 0) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("start '%s' ms is not a whole number of at least 0", Tcl_GetString(objv[3])));
        return TCL_ERROR;
    }
    if (Tcl_GetWideIntFromObj(NULL, objv[4], &count) != TCL_OK || count < 1) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("duration '%s' ms is not a positive whole number", Tcl_GetString(objv[4])));
        return TCL_ERROR;
    }
    for (int arg = 5; arg < objc; arg += 2) {
        const char *option = Tcl_GetString(objv[arg]);
        if (strcmp(option, "-occupancy") == 0) {
            initial = objv[arg + 1];
        } else if (strcmp(option, "-track") == 0) {
            if (Tcl_GetWideIntFromObj(NULL, objv[arg + 1], &window) != TCL_OK || window < 1) {
                Tcl_SetObjResult(interp, Tcl_ObjPrintf("-track '%s' ms is not a positive whole number", Tcl_GetString(objv[arg + 1])));
                return TCL_ERROR;
            }
        } else if (strcmp(option, "-chain") == 0) {
            Tcl_WideInt value;
            if (Tcl_GetWideIntFromObj(NULL, objv[arg + 1], &value) != TCL_OK || value < 0) {
                Tcl_SetObjResult(interp, Tcl_ObjPrintf("-chain '%s' is not a chain state of 0 or more", Tcl_GetString(objv[arg + 1])));
                return TCL_ERROR;
            }
            chain = value;
        } else if (strcmp(option, "-every") == 0) {
            if (Tcl_GetWideIntFromObj(NULL, objv[arg + 1], &every) != TCL_OK || every < 1) {
                Tcl_SetObjResult(interp, Tcl_ObjPrintf("-every '%s' ms is not a positive whole number", Tcl_GetString(objv[arg + 1])));
                return TCL_ERROR;
            }
        } else if (strcmp(option, "-progress") == 0) {
            label = Tcl_GetString(objv[arg + 1]);
            if (*label == '\0' || strlen(label) > 256) {
                Tcl_SetObjResult(interp, Tcl_NewStringObj("-progress takes a label of 1 to 256 bytes", -1));
                return TCL_ERROR;
            }
        } else {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("unknown option '%s': -occupancy, -track, -chain, -every or -progress", option));
            return TCL_ERROR;
        }
    }
    if (every && window) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("-every and -track are not taken together", -1));
        return TCL_ERROR;
    }
    if (every && count % every) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("duration %lld ms is not a whole number of -every %lld ms",
                                               (long long)count, (long long)every));
        return TCL_ERROR;
    }
    if (ParseWaveform(interp, objv[2], &waveform) != TCL_OK) {
        FreeWaveform(&waveform);
        return TCL_ERROR;
    }
    if (start > INT64_MAX / 2 || count > INT64_MAX / 2) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("start and duration must each be below 2^62 ms", -1));
        FreeWaveform(&waveform);
        return TCL_ERROR;
    }
    if (CheckSpan(interp, &waveform, start + count) != TCL_OK) {
        FreeWaveform(&waveform);
        return TCL_ERROR;
    }
    if (chain >= 0 && (!waveform.markov || start == 0 || chain > 1 + waveform.relax)) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("-chain %lld is not a state of this waveform at ms %lld",
                                               (long long)chain, (long long)(start - 1)));
        FreeWaveform(&waveform);
        return TCL_ERROR;
    }
    occupancy = (double *)ckalloc(sizeof(double) * Occupancies(map));
    memset(occupancy, 0, sizeof(double) * Occupancies(map));
    if (initial != NULL && GetOccupancy(interp, map, initial, occupancy) != TCL_OK) {
        goto done;
    }
    if (window) {
        track.from = start + count - (window < count ? window : count);
        if (track.from == start) {
            Observe(map, occupancy, &track);
        }
    }
    if (every) {
        boundaries = Tcl_NewListObj(0, NULL);
        for (int64_t from = start; from < start + count; from += every) {
            Tcl_Obj *pair[2];
            if (waveform.markov || waveform.lumped) {
                RunDrawn(map, occupancy, &waveform, from, every, &track, &counts, &chain);
            } else {
                RunPeriodic(map, occupancy, &waveform, from, every, &track, &counts);
            }
            /* the line of a day comes at the end of the piece in which
               the day ends, which is the day's end where -every divides a
               day, as 60 s does */
            if ((waveform.markov || waveform.lumped) && count > DAY_MS) {
                int64_t days = (count + DAY_MS - 1) / DAY_MS, elapsed = from + every - start;
                int64_t due = elapsed == count ? days : elapsed / DAY_MS;
                while (reported < due) {
                    ProgressLine(label, ++reported, days, map, occupancy);
                }
            }
            Shifts(map, occupancy, &permanent, &transient);
            pair[0] = Tcl_NewDoubleObj(permanent);
            pair[1] = Tcl_NewDoubleObj(transient);
            Tcl_ListObjAppendElement(NULL, boundaries, Tcl_NewListObj(2, pair));
        }
    } else if (waveform.markov || waveform.lumped) {
        RunDrawnDays(map, occupancy, &waveform, start, count, &track, &counts, &chain, label);
    } else {
        RunPeriodic(map, occupancy, &waveform, start, count, &track, &counts);
    }
    Shifts(map, occupancy, &permanent, &transient);
    result = Tcl_NewDictObj();
    if (boundaries != NULL) {
        Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("boundaries", -1), boundaries);
    }
    if (waveform.markov) {
        Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("chain", -1), Tcl_NewWideIntObj((Tcl_WideInt)chain));
    }
    PutDouble(result, "permanent", permanent);
    PutDouble(result, "transient", transient);
    if (window) {
        PutDouble(result, "peak", track.peak);
    }
    PutDouble(result, "updates", counts.updates);
    Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("occupancy", -1), OccupancyObj(map, occupancy));
    Tcl_SetObjResult(interp, result);
    code = TCL_OK;
done:
    ckfree((char *)occupancy);
    FreeWaveform(&waveform);
    return code;
}

/* nbti::apply MAP OCCUPANCY LEVEL MS: one run-length update */
static int ApplyCmd(ClientData clientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    Registry *registry = (Registry *)clientData;
    Map *map;
    Tcl_WideInt level, run;
    double *occupancy;
    Counts counts = {0.0};
    if (objc != 5) {
        Tcl_WrongNumArgs(interp, 1, objv, "MAP OCCUPANCY LEVEL MS");
        return TCL_ERROR;
    }
    if (FindMap(interp, registry, objv[1], &map) != TCL_OK) {
        return TCL_ERROR;
    }
    if (Tcl_GetWideIntFromObj(NULL, objv[3], &level) != TCL_OK || (level != 0 && level != 1)) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("level '%s' is neither 0 nor 1", Tcl_GetString(objv[3])));
        return TCL_ERROR;
    }
    if (Tcl_GetWideIntFromObj(NULL, objv[4], &run) != TCL_OK || run < 1) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("run length '%s' ms is not a positive whole number", Tcl_GetString(objv[4])));
        return TCL_ERROR;
    }
    occupancy = (double *)ckalloc(sizeof(double) * Occupancies(map));
    if (GetOccupancy(interp, map, objv[2], occupancy) != TCL_OK) {
        ckfree((char *)occupancy);
        return TCL_ERROR;
    }
    ApplyRun(map, occupancy, (int)level, run, &counts);
    Tcl_SetObjResult(interp, OccupancyObj(map, occupancy));
    ckfree((char *)occupancy);
    return TCL_OK;
}

/* nbti::shift MAP OCCUPANCY: {permanent transient} in mV */
static int ShiftCmd(ClientData clientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    Registry *registry = (Registry *)clientData;
    Map *map;
    double *occupancy, permanent, transient;
    Tcl_Obj *pair[2];
    if (objc != 3) {
        Tcl_WrongNumArgs(interp, 1, objv, "MAP OCCUPANCY");
        return TCL_ERROR;
    }
    if (FindMap(interp, registry, objv[1], &map) != TCL_OK) {
        return TCL_ERROR;
    }
    occupancy = (double *)ckalloc(sizeof(double) * Occupancies(map));
    if (GetOccupancy(interp, map, objv[2], occupancy) != TCL_OK) {
        ckfree((char *)occupancy);
        return TCL_ERROR;
    }
    Shifts(map, occupancy, &permanent, &transient);
    pair[0] = Tcl_NewDoubleObj(permanent);
    pair[1] = Tcl_NewDoubleObj(transient);
    Tcl_SetObjResult(interp, Tcl_NewListObj(2, pair));
    ckfree((char *)occupancy);
    return TCL_OK;
}

/* The WAVEFORM START COUNT arguments of expand and count, with COUNT at
   most MOST ms; the waveform is parsed and its span checked. */
static int SpanArgs(Tcl_Interp *interp, int objc, Tcl_Obj *const objv[], Tcl_WideInt most,
                    Waveform *waveform, Tcl_WideInt *start, Tcl_WideInt *count)
{
    memset(waveform, 0, sizeof(Waveform));
    if (objc != 4) {
        Tcl_WrongNumArgs(interp, 1, objv, "WAVEFORM START COUNT");
        return TCL_ERROR;
    }
    if (Tcl_GetWideIntFromObj(NULL, objv[2], start) != TCL_OK || *start < 0 || *start > INT64_MAX / 2
        || Tcl_GetWideIntFromObj(NULL, objv[3], count) != TCL_OK || *count < 1 || *count > most) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("start must be 0 to 2^62 ms and count 1 to %lld ms", (long long)most));
        return TCL_ERROR;
    }
    if (ParseWaveform(interp, objv[1], waveform) != TCL_OK
        || CheckSpan(interp, waveform, *start + *count) != TCL_OK) {
        FreeWaveform(waveform);
        return TCL_ERROR;
    }
    return TCL_OK;
}

/* nbti::expand WAVEFORM START COUNT: levels as a string of 0 and 1 */
static int ExpandCmd(ClientData clientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    Waveform waveform;
    Tcl_WideInt start, count;
    unsigned char *bits;
    Tcl_Obj *result;
    int64_t chain = -1;
    (void)clientData;
    if (SpanArgs(interp, objc, objv, 10000000, &waveform, &start, &count) != TCL_OK) {
        return TCL_ERROR;
    }
    bits = (unsigned char *)ckalloc((size_t)count);
    WaveformBits(&waveform, start, count, bits, &chain);
    for (Tcl_WideInt t = 0; t < count; t++) {
        bits[t] = (unsigned char)('0' + bits[t]);
    }
    result = Tcl_NewStringObj((const char *)bits, (Tcl_Size)count);
    ckfree((char *)bits);
    FreeWaveform(&waveform);
    Tcl_SetObjResult(interp, result);
    return TCL_OK;
}

/* nbti::count WAVEFORM START COUNT: stressed ms, rises and falls within
   the span, and its first and last levels, drawn a chunk at a time */
static int CountCmd(ClientData clientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    Waveform waveform;
    Tcl_WideInt start, count;
    unsigned char *bits;
    int64_t chain = -1, time, end, stressed = 0, rises = 0, falls = 0;
    int first = -1, last = -1;
    Tcl_Obj *result;
    (void)clientData;
    if (SpanArgs(interp, objc, objv, WEEK_MS, &waveform, &start, &count) != TCL_OK) {
        return TCL_ERROR;
    }
    bits = (unsigned char *)ckalloc(CHUNK_MS);
    end = start + count;
    for (time = start; time < end; time += CHUNK_MS) {
        int64_t take = end - time < CHUNK_MS ? end - time : CHUNK_MS;
        WaveformBits(&waveform, time, take, bits, &chain);
        if (first < 0) {
            first = bits[0];
            last = bits[0];
        }
        for (int64_t t = 0; t < take; t++) {
            stressed += bits[t];
            rises += bits[t] > last;
            falls += bits[t] < last;
            last = bits[t];
        }
    }
    ckfree((char *)bits);
    FreeWaveform(&waveform);
    result = Tcl_NewDictObj();
    Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("stressed", -1), Tcl_NewWideIntObj((Tcl_WideInt)stressed));
    Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("rises", -1), Tcl_NewWideIntObj((Tcl_WideInt)rises));
    Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("falls", -1), Tcl_NewWideIntObj((Tcl_WideInt)falls));
    Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("first", -1), Tcl_NewIntObj(first));
    Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("last", -1), Tcl_NewIntObj(last));
    Tcl_SetObjResult(interp, result);
    return TCL_OK;
}

/* MAP GENERATION */

static int Bin(double value, double low, double perDecade, int bins)
{
    int index = (int)floor((value - low) * perDecade);
    if (index < 0) {
        index = 0;
    }
    if (index > bins - 1) {
        index = bins - 1;
    }
    /* an edge belongs to the bin above it, as low + k / perDecade gives it */
    while (index + 1 < bins && value >= low + (index + 1) / perDecade) {
        index++;
    }
    while (index > 0 && value < low + index / perDecade) {
        index--;
    }
    return index;
}

static int GetRange(Tcl_Interp *interp, Tcl_Obj *const objv[], double *low, double *high,
                    double *perDecade, int *bins)
{
    double span;
    if (Tcl_GetDoubleFromObj(interp, objv[0], low) != TCL_OK
        || Tcl_GetDoubleFromObj(interp, objv[1], high) != TCL_OK
        || Tcl_GetDoubleFromObj(interp, objv[2], perDecade) != TCL_OK) {
        return TCL_ERROR;
    }
    span = (*high - *low) * *perDecade;
    if (!(*high > *low) || !(*perDecade > 0) || fabs(span - floor(span + 0.5)) > 1e-9 || span > 10000) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("the range must hold a whole number of bins", -1));
        return TCL_ERROR;
    }
    *bins = (int)floor(span + 0.5);
    return TCL_OK;
}

/* nbti::bin LOG10TAU LOW HIGH PER_DECADE */
static int BinCmd(ClientData clientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    double value, low, high, perDecade;
    int bins;
    (void)clientData;
    if (objc != 5) {
        Tcl_WrongNumArgs(interp, 1, objv, "LOG10TAU LOW HIGH PER_DECADE");
        return TCL_ERROR;
    }
    if (Tcl_GetDoubleFromObj(interp, objv[1], &value) != TCL_OK
        || GetRange(interp, objv + 2, &low, &high, &perDecade, &bins) != TCL_OK) {
        return TCL_ERROR;
    }
    if (!(value >= low && value <= high)) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("log10 time %.10g is outside %g to %g", value, low, high));
        return TCL_ERROR;
    }
    Tcl_SetObjResult(interp, Tcl_NewIntObj(Bin(value, low, perDecade, bins)));
    return TCL_OK;
}

/* A log10 time from a uniform draw, with a density in log time that rises
   as the time to the power EXPONENT. */
static double TiltedLog(double uniform, double low, double high, double exponent)
{
    double x = low + log10(1.0 + uniform * (pow(10.0, exponent * (high - low)) - 1.0)) / exponent;
    return x > high ? high : x;
}

/* How a transient trap's log emission time follows from its draws. */
typedef enum { EMISSION_MARGINAL, EMISSION_UNIFORM, EMISSION_OFFSET } EmissionKind;

static int GetEmission(Tcl_Interp *interp, Tcl_Obj *spec, EmissionKind *kind, double *mean, double *deviation)
{
    Tcl_Size count;
    Tcl_Obj **words;
    const char *name;
    if (Tcl_ListObjGetElements(NULL, spec, &count, &words) != TCL_OK || count < 1) {
        goto bad;
    }
    name = Tcl_GetString(words[0]);
    if (strcmp(name, "marginal") == 0 && count == 1) {
        *kind = EMISSION_MARGINAL;
        return TCL_OK;
    }
    if (strcmp(name, "uniform") == 0 && count == 1) {
        *kind = EMISSION_UNIFORM;
        return TCL_OK;
    }
    if (strcmp(name, "offset") == 0 && count == 3
        && Tcl_GetDoubleFromObj(NULL, words[1], mean) == TCL_OK && isfinite(*mean)
        && Tcl_GetDoubleFromObj(NULL, words[2], deviation) == TCL_OK && isfinite(*deviation)
        && *deviation >= 0.0) {
        *kind = EMISSION_OFFSET;
        return TCL_OK;
    }
bad:
    Tcl_SetObjResult(interp, Tcl_ObjPrintf(
        "emission '%s' is not 'marginal', 'uniform' or 'offset MEAN DEVIATION' (decades, deviation at least 0)",
        Tcl_GetString(spec)));
    return TCL_ERROR;
}

/* nbti::generate SEED TRANSIENT PERMANENT RHO EXPONENT LOW HIGH PER_DECADE EMISSION
   EMISSION is marginal (the capture time's own density, tied by the
   copula), uniform (uniform in log time, tied by the copula) or
   offset MEAN DEVIATION (log capture time plus a normal offset in
   decades, clipped into the range; RHO is not used). */
static int GenerateCmd(ClientData clientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    uint64_t seed, keyTransient, keyPermanent;
    Tcl_WideInt transientCount, permanentCount;
    double rho, exponent, low, high, perDecade, mean = 0.0, deviation = 0.0;
    double sumC = 0, sumE = 0, sumCC = 0, sumEE = 0, sumCE = 0;
    double *transient, *permanent;
    EmissionKind kind;
    int bins;
    Tcl_Obj *result, *list;
    (void)clientData;
    if (objc != 10) {
        Tcl_WrongNumArgs(interp, 1, objv, "SEED TRANSIENT PERMANENT RHO EXPONENT LOW HIGH PER_DECADE EMISSION");
        return TCL_ERROR;
    }
    if (GetSeed(interp, objv[1], &seed) != TCL_OK) {
        return TCL_ERROR;
    }
    if (Tcl_GetWideIntFromObj(NULL, objv[2], &transientCount) != TCL_OK || transientCount < 2
        || Tcl_GetWideIntFromObj(NULL, objv[3], &permanentCount) != TCL_OK || permanentCount < 1) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("trap counts must be whole numbers, at least 2 transient and 1 permanent", -1));
        return TCL_ERROR;
    }
    if (Tcl_GetDoubleFromObj(interp, objv[4], &rho) != TCL_OK
        || Tcl_GetDoubleFromObj(interp, objv[5], &exponent) != TCL_OK) {
        return TCL_ERROR;
    }
    if (!(rho > -1.0 && rho < 1.0) || !(exponent > 0.0)) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("rho must lie strictly between -1 and 1 and the exponent above 0", -1));
        return TCL_ERROR;
    }
    if (GetRange(interp, objv + 6, &low, &high, &perDecade, &bins) != TCL_OK
        || GetEmission(interp, objv[9], &kind, &mean, &deviation) != TCL_OK) {
        return TCL_ERROR;
    }
    transient = (double *)ckalloc(sizeof(double) * bins * bins);
    permanent = (double *)ckalloc(sizeof(double) * bins);
    memset(transient, 0, sizeof(double) * bins * bins);
    memset(permanent, 0, sizeof(double) * bins);
    keyTransient = StreamKey(seed, 0);
    keyPermanent = StreamKey(seed, 1);

    /* transient traps: a Gaussian copula ties the two log times, or the
       second normal of the pair gives the offset; the capture times are
       the same draws for every kind */
    for (Tcl_WideInt trap = 0; trap < transientCount; trap++) {
        uint64_t base = 3 * (uint64_t)trap;
        double radius = sqrt(-2.0 * log(1.0 - Draw(keyTransient, base)));
        double angle = 2.0 * M_PI * Draw(keyTransient, base + 1);
        double first = radius * cos(angle), second = radius * sin(angle);
        double tied = rho * first + sqrt(1.0 - rho * rho) * second;
        double capture = TiltedLog(0.5 * erfc(-first / M_SQRT2), low, high, exponent);
        double amplitude = -log(1.0 - Draw(keyTransient, base + 2));
        double emission;
        switch (kind) {
        case EMISSION_MARGINAL:
            emission = TiltedLog(0.5 * erfc(-tied / M_SQRT2), low, high, exponent);
            break;
        case EMISSION_UNIFORM:
            emission = low + 0.5 * erfc(-tied / M_SQRT2) * (high - low);
            break;
        default:
            emission = capture + mean + deviation * second;
            break;
        }
        if (emission > high) {
            emission = high;
        }
        if (emission < low) {
            emission = low;
        }
        transient[Bin(capture, low, perDecade, bins) * bins + Bin(emission, low, perDecade, bins)] += amplitude;
        sumC += capture;
        sumE += emission;
        sumCC += capture * capture;
        sumEE += emission * emission;
        sumCE += capture * emission;
    }

    /* permanent traps: capture time only */
    for (Tcl_WideInt trap = 0; trap < permanentCount; trap++) {
        uint64_t base = 2 * (uint64_t)trap;
        double capture = TiltedLog(Draw(keyPermanent, base), low, high, exponent);
        permanent[Bin(capture, low, perDecade, bins)] += -log(1.0 - Draw(keyPermanent, base + 1));
    }

    result = Tcl_NewDictObj();
    list = Tcl_NewListObj(0, NULL);
    for (int k = 0; k < bins * bins; k++) {
        Tcl_ListObjAppendElement(NULL, list, Tcl_NewDoubleObj(transient[k]));
    }
    Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("transient", -1), list);
    list = Tcl_NewListObj(0, NULL);
    for (int k = 0; k < bins; k++) {
        Tcl_ListObjAppendElement(NULL, list, Tcl_NewDoubleObj(permanent[k]));
    }
    Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("permanent", -1), list);
    {
        double n = (double)transientCount;
        double covariance = sumCE / n - (sumC / n) * (sumE / n);
        double spreadC = sumCC / n - (sumC / n) * (sumC / n);
        double spreadE = sumEE / n - (sumE / n) * (sumE / n);
        PutDouble(result, "correlation", covariance / sqrt(spreadC * spreadE));
    }
    Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("bins", -1), Tcl_NewIntObj(bins));
    ckfree((char *)transient);
    ckfree((char *)permanent);
    Tcl_SetObjResult(interp, result);
    return TCL_OK;
}

int Fst_Init(Tcl_Interp *interp, Registry *registry)
{
    Tcl_CreateObjCommand(interp, "::nbti::run", RunCmd, registry, NULL);
    Tcl_CreateObjCommand(interp, "::nbti::apply", ApplyCmd, registry, NULL);
    Tcl_CreateObjCommand(interp, "::nbti::shift", ShiftCmd, registry, NULL);
    Tcl_CreateObjCommand(interp, "::nbti::expand", ExpandCmd, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::nbti::count", CountCmd, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::nbti::bin", BinCmd, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::nbti::generate", GenerateCmd, NULL, NULL);
    return TCL_OK;
}
