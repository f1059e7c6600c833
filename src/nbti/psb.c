#include "nbti.h"
#include <errno.h>
#include <stdio.h>
#include <math.h>
#include <stdlib.h>
#include <string.h>

#define BISECTIONS 48               /* 42 decades to 1.5e-13 decade */
#define ILLINOIS_STEPS 60
#define EMISSION_TOLERANCE 1e-12   /* decade of t_e */
#define BAND_LOW 0.05              /* partial occupancy, of the capture profile */
#define BAND_HIGH 0.95
#define TABLE_STEP (1.0 / 30.0)    /* decades of H between band-table entries */
#define TABLE_ENTRIES 361          /* H from 0 to 12 decades */
#define TABLE_OFFSETS 6            /* edge positions averaged within one bin */
#define TABLE_EDGE (-2.0)          /* log10 s of the first position */
#define PATTERN_MS 60000

/* WORK AREA */

typedef struct Work {
    const Map *map;
    int nc, ne;
    double floor;           /* lower edge of the emission range, log10 s */
    double width;           /* bin width, decades */
    double *logTaue;
    double *capture;        /* capture profile in use: one of the two slots */
    double *columns;        /* capture profile folded into each emission column */
    double *profile;        /* emission profile */
    double *filled;         /* transient shift of each emission column */
    /* A phase space steps every point of one stress-time row to the same
       next stress time, so the last two capture profiles are kept, and the
       stress time of the last permanent shift measured. */
    double slotLog[2];
    double *slotCapture[2], *slotColumns[2];
    int slotNext;
    double lastPermanent, lastLogTc;
} Work;

static void OpenWork(Work *work, const Map *map)
{
    work->map = map;
    work->nc = map->capture;
    work->ne = map->emission;
    work->logTaue = (double *)ckalloc(sizeof(double) * work->ne);
    for (int j = 0; j < work->ne; j++) {
        work->logTaue[j] = log10(map->taue[j]);
    }
    work->width = work->ne > 1 ? work->logTaue[1] - work->logTaue[0] : 1.0;
    work->floor = work->logTaue[0] - 0.5 * work->width;
    for (int slot = 0; slot < 2; slot++) {
        work->slotLog[slot] = NAN;
        work->slotCapture[slot] = (double *)ckalloc(sizeof(double) * work->nc);
        work->slotColumns[slot] = (double *)ckalloc(sizeof(double) * work->ne);
    }
    work->slotNext = 0;
    work->capture = work->slotCapture[0];
    work->columns = work->slotColumns[0];
    work->lastPermanent = NAN;
    work->lastLogTc = NAN;
    work->profile = (double *)ckalloc(sizeof(double) * work->ne);
    work->filled = (double *)ckalloc(sizeof(double) * work->ne);
}

static void CloseWork(Work *work)
{
    ckfree((char *)work->logTaue);
    for (int slot = 0; slot < 2; slot++) {
        ckfree((char *)work->slotCapture[slot]);
        ckfree((char *)work->slotColumns[slot]);
    }
    ckfree((char *)work->profile);
    ckfree((char *)work->filled);
}

/* CAPTURE SIDE */
/* Permanent bins hold 1 - exp(-t_c/tauc) at the virtual stress time t_c,
   and so does every transient bin before relaxation. */

static double PermanentAt(const Map *map, double logTc)
{
    double seconds, sum = 0.0;
    if (logTc == -INFINITY) {
        return 0.0;
    }
    seconds = pow(10.0, logTc);
    for (int i = 0; i < map->capture; i++) {
        double rate = seconds / map->tauc[i];
        /* -expm1(-rate) rounds to 1 from a rate of 38 up */
        sum += map->permanent[i] * (rate > 40.0 ? 1.0 : -expm1(-rate));
    }
    return sum;
}

/* Bisection on log10 t_c between LOW and HIGH, which bracket the root. */
static double BisectCapture(const Map *map, double permanent, double low, double high, int steps)
{
    for (int step = 0; step < steps; step++) {
        double middle = 0.5 * (low + high);
        if (PermanentAt(map, middle) < permanent) {
            low = middle;
        } else {
            high = middle;
        }
    }
    return 0.5 * (low + high);
}

/* log10 of t_c; -inf for no shift, NAN beyond what the map holds */
static double CaptureLog(const Map *map, double permanent)
{
    double low = log10(map->tauc[0]) - 12.0;
    double high = log10(map->tauc[map->capture - 1]) + 12.0;
    if (permanent <= 0.0) {
        return -INFINITY;
    }
    if (PermanentAt(map, high) <= permanent) {
        return NAN;
    }
    return BisectCapture(map, permanent, low, high, BISECTIONS);
}

/* The same search on a bracket of 0.1 decade around GUESS, when the root
   lies in it: 32 steps reach 2.3e-11 decade. */
static double CaptureLogNear(const Map *map, double permanent, double guess)
{
    double low = guess - 0.05, high = guess + 0.05;
    if (!isfinite(guess) || permanent <= 0.0 || PermanentAt(map, low) >= permanent
        || PermanentAt(map, high) <= permanent) {
        return CaptureLog(map, permanent);
    }
    return BisectCapture(map, permanent, low, high, 32);
}

static void CaptureProfile(Work *work, double logTc)
{
    const Map *map = work->map;
    double seconds = logTc == -INFINITY ? 0.0 : pow(10.0, logTc);
    int slot;
    for (slot = 0; slot < 2; slot++) {
        if (work->slotLog[slot] == logTc) {
            work->capture = work->slotCapture[slot];
            work->columns = work->slotColumns[slot];
            work->slotNext = 1 - slot;
            return;
        }
    }
    slot = work->slotNext;
    work->slotNext = 1 - slot;
    work->slotLog[slot] = logTc;
    work->capture = work->slotCapture[slot];
    work->columns = work->slotColumns[slot];
    for (int i = 0; i < work->nc; i++) {
        work->capture[i] = -expm1(-seconds / map->tauc[i]);
    }
    for (int j = 0; j < work->ne; j++) {
        work->columns[j] = 0.0;
    }
    for (int i = 0; i < work->nc; i++) {
        const double *row = map->transient + i * work->ne;
        double level = work->capture[i];
        for (int j = 0; j < work->ne; j++) {
            work->columns[j] += level * row[j];
        }
    }
}

/* EMISSION SIDE */
/* Below the virtual relaxation time t_e a bin holds exp(-t_e/taue); from
   t_e the slope rises linearly in log emission time from exp(-1) to full
   over H decades. The slope is never narrower than one bin, so that the
   shift stays continuous in t_e; H below one bin is not resolved. */

static void EmissionProfile(Work *work, double logTe, double h)
{
    double seconds, rise = 1.0 - exp(-1.0);
    if (h < work->width) {
        h = work->width;
    }
    if (logTe == -INFINITY) {
        for (int j = 0; j < work->ne; j++) {
            work->profile[j] = 1.0;
        }
        return;
    }
    seconds = pow(10.0, logTe);
    for (int j = 0; j < work->ne; j++) {
        double u = work->logTaue[j];
        if (u < logTe - 2.9) {
            work->profile[j] = 0.0;         /* exp(-794) underflows to 0 */
        } else if (u < logTe) {
            work->profile[j] = exp(-seconds / work->map->taue[j]);
        } else if (u < logTe + h) {
            work->profile[j] = exp(-1.0) + rise * (u - logTe) / h;
        } else {
            work->profile[j] = 1.0;
        }
    }
}

static double TransientAt(Work *work, double logTe, double h)
{
    double sum = 0.0;
    EmissionProfile(work, logTe, h);
    for (int j = 0; j < work->ne; j++) {
        sum += work->columns[j] * work->profile[j];
    }
    return sum;
}

/* The most transient shift at this capture profile: nothing relaxed. */
static double Reach(const Work *work)
{
    double sum = 0.0;
    for (int j = 0; j < work->ne; j++) {
        sum += work->columns[j];
    }
    return sum;
}

/* The transient shift falls as t_e rises, so the root is bracketed by
   the ends of the range and found by false position in the Illinois form,
   which halves the value kept at an end that stays twice, down to
   EMISSION_TOLERANCE; bisection finishes what it has not reached in
   ILLINOIS_STEPS. A root outside the range gives the end that it lies
   beyond. */
static double EmissionLog(Work *work, double h, double transient, double reach)
{
    double low = work->floor - 8.0, high = work->logTaue[work->ne - 1] + 8.0, above, below;
    int kept = 0;
    if (transient >= reach) {
        return -INFINITY;
    }
    if (transient <= 0.0) {
        return INFINITY;
    }
    above = TransientAt(work, low, h) - transient;
    if (above <= 0.0) {
        return low;
    }
    below = TransientAt(work, high, h) - transient;
    if (below > 0.0) {
        return high;
    }
    for (int step = 0; step < ILLINOIS_STEPS && high - low > EMISSION_TOLERANCE; step++) {
        double middle = high - below * (high - low) / (below - above), value;
        if (!(middle > low && middle < high)) {
            middle = 0.5 * (low + high);
        }
        value = TransientAt(work, middle, h) - transient;
        if (value > 0.0) {
            low = middle;
            above = value;
            if (kept == -1) {
                below *= 0.5;
            }
            kept = -1;
        } else {
            high = middle;
            below = value;
            if (kept == 1) {
                above *= 0.5;
            }
            kept = 1;
        }
    }
    for (int step = 0; step < BISECTIONS && high - low > EMISSION_TOLERANCE; step++) {
        double middle = 0.5 * (low + high);
        if (TransientAt(work, middle, h) > transient) {
            low = middle;
        } else {
            high = middle;
        }
    }
    return 0.5 * (low + high);
}

/* Occupancy from the state (log10 t_c, scaled transient X, H). */
static void Reconstruct(Work *work, double logTc, double x, double h, double *occupancy)
{
    int nc = work->nc, ne = work->ne;
    double reach, logTe;
    CaptureProfile(work, logTc);
    reach = Reach(work);
    logTe = EmissionLog(work, h, x * reach, reach);
    if (logTe == INFINITY) {
        memset(work->profile, 0, sizeof(double) * ne);
    } else {
        EmissionProfile(work, logTe, h);
    }
    for (int i = 0; i < nc; i++) {
        for (int j = 0; j < ne; j++) {
            occupancy[i * ne + j] = work->capture[i] * work->profile[j];
        }
        occupancy[nc * ne + i] = work->capture[i];
    }
}

/* BAND WIDTH AND H */
/* The partially occupied band runs from the first to the last emission
   bin whose normalised occupancy lies strictly between BAND_LOW and
   BAND_HIGH, extended to the interpolated crossings with the bins beside
   it. Bins of an empty column are left out. */

static double Crossing(double u0, double f0, double u1, double f1)
{
    double level = (f0 <= BAND_LOW || f1 <= BAND_LOW) ? BAND_LOW : BAND_HIGH;
    if (f1 == f0) {
        return 0.5 * (u0 + u1);
    }
    return u0 + (u1 - u0) * (level - f0) / (f1 - f0);
}

static double BandWidth(const double *u, const double *f, int count)
{
    int first = -1, last = -1;
    double lower, upper;
    for (int k = 0; k < count; k++) {
        if (f[k] > BAND_LOW && f[k] < BAND_HIGH) {
            if (first < 0) {
                first = k;
            }
            last = k;
        }
    }
    if (first < 0) {
        return 0.0;
    }
    /* a band cut by an end of the map is carried on at the slope of its
       two outer bins, by one bin at most */
    if (first > 0) {
        lower = Crossing(u[first - 1], f[first - 1], u[first], f[first]);
    } else if (count > 1 && f[1] > f[0]) {
        lower = u[0] - fmin(1.0, (f[0] - BAND_LOW) / (f[1] - f[0])) * (u[1] - u[0]);
    } else {
        lower = u[0];
    }
    if (last < count - 1) {
        upper = Crossing(u[last], f[last], u[last + 1], f[last + 1]);
    } else if (count > 1 && f[count - 1] > f[count - 2]) {
        upper = u[count - 1] + fmin(1.0, (BAND_HIGH - f[count - 1]) / (f[count - 1] - f[count - 2]))
            * (u[count - 1] - u[count - 2]);
    } else {
        upper = u[count - 1];
    }
    return upper > lower ? upper - lower : 0.0;
}

/* Band width of the reconstruction at each H, averaged over edge positions
   within one bin and made non-decreasing. */
static void FillBandTable(Map *map)
{
    Work work;
    OpenWork(&work, map);
    map->band = (double *)ckalloc(sizeof(double) * TABLE_ENTRIES);
    for (int entry = 0; entry < TABLE_ENTRIES; entry++) {
        double sum = 0.0;
        for (int offset = 0; offset < TABLE_OFFSETS; offset++) {
            EmissionProfile(&work, TABLE_EDGE + offset * work.width / TABLE_OFFSETS, entry * TABLE_STEP);
            sum += BandWidth(work.logTaue, work.profile, work.ne);
        }
        map->band[entry] = sum / TABLE_OFFSETS;
        if (entry > 0 && map->band[entry] < map->band[entry - 1]) {
            map->band[entry] = map->band[entry - 1];
        }
    }
    CloseWork(&work);
}

static double Healability(Map *map, double band, double binWidth)
{
    const double *table;
    int entry;
    if (map->band == NULL) {
        FillBandTable(map);
    }
    table = map->band;
    if (band <= binWidth || band <= table[0]) {
        return 0.0;
    }
    if (band > table[TABLE_ENTRIES - 1]) {
        return (TABLE_ENTRIES - 1) * TABLE_STEP + band - table[TABLE_ENTRIES - 1];
    }
    for (entry = 1; table[entry] < band; entry++) {
    }
    return (entry - 1 + (band - table[entry - 1]) / (table[entry] - table[entry - 1])) * TABLE_STEP;
}

typedef struct State {
    double permanent, transient;    /* mV */
    double logTc;
    double x;                       /* transient over reach */
    double h;                       /* decades */
    double band;                    /* measured band width, decades */
    double reach;                   /* mV */
} State;

/* Parameters of an occupancy. Fails only when the permanent shift is
   beyond the map. */
static int MeasureFilled(Work *work, Map *map, double permanent, double guess, State *state);

static int Measure(Work *work, Map *map, const double *occupancy, double guess, State *state)
{
    int nc = work->nc, ne = work->ne;
    double permanent = 0.0;
    for (int i = 0; i < nc; i++) {
        permanent += map->permanent[i] * occupancy[nc * ne + i];
    }
    for (int j = 0; j < ne; j++) {
        work->filled[j] = 0.0;
    }
    for (int i = 0; i < nc; i++) {
        const double *row = map->transient + i * ne, *held = occupancy + i * ne;
        for (int j = 0; j < ne; j++) {
            work->filled[j] += row[j] * held[j];
        }
    }
    return MeasureFilled(work, map, permanent, guess, state);
}

/* The same from the permanent shift and the transient shift of each
   emission column, held in work->filled. */
static int MeasureFilled(Work *work, Map *map, double permanent, double guess, State *state)
{
    int ne = work->ne, count = 0;
    double most = 0.0, *u, *f;
    state->permanent = permanent;
    state->transient = 0.0;
    for (int j = 0; j < ne; j++) {
        state->transient += work->filled[j];
    }
    if (state->permanent == work->lastPermanent) {
        state->logTc = work->lastLogTc;
    } else {
        state->logTc = CaptureLogNear(map, state->permanent, guess);
        work->lastPermanent = state->permanent;
        work->lastLogTc = state->logTc;
    }
    if (isnan(state->logTc)) {
        return TCL_ERROR;
    }
    CaptureProfile(work, state->logTc);
    state->reach = Reach(work);
    state->x = state->reach > 0.0 ? state->transient / state->reach : 0.0;
    u = (double *)ckalloc(sizeof(double) * ne);
    f = (double *)ckalloc(sizeof(double) * ne);
    for (int j = 0; j < ne; j++) {
        if (work->columns[j] > most) {
            most = work->columns[j];
        }
    }
    for (int j = 0; j < ne; j++) {
        if (most > 0.0 && work->columns[j] > 1e-12 * most) {
            u[count] = work->logTaue[j];
            f[count] = work->filled[j] / work->columns[j];
            count++;
        }
    }
    state->band = count > 1 && state->transient > 0.0 ? BandWidth(u, f, count) : 0.0;
    state->h = Healability(map, state->band, work->width);
    ckfree((char *)u);
    ckfree((char *)f);
    return TCL_OK;
}

/* STEP PATTERNS */
/* A pattern is one 60 s step as runs {LEVEL MS ...}, where LEVEL is the
   probability that a millisecond is stressed, drawn afresh each
   millisecond: 0 and 1 for a fixed waveform, between them for the expected
   minute of a lumped one. Every bin's step is the affine map P -> a P + b,
   held as log a and b; the expected map of independent milliseconds is the
   product of their expected maps. */

typedef struct Pattern {
    int bins;
    double *logs;
    double *scales;         /* exp of logs, once composed */
    double *offsets;
    double stressed;        /* expected stressed ms */
} Pattern;

static void FreePattern(Pattern *pattern)
{
    if (pattern == NULL) {
        return;
    }
    ckfree((char *)pattern->logs);
    ckfree((char *)pattern->scales);
    ckfree((char *)pattern->offsets);
    ckfree((char *)pattern);
}

/* Compose a run of N ms at stress probability P onto bin k, given the
   one-millisecond growth towards full (stress) and towards empty (relax). */
static void ComposeRun(Pattern *pattern, int k, double p, double n, double grow, double shrink)
{
    double out = p * grow + (1.0 - p) * shrink;     /* 1 - a of one ms */
    double in = p * grow;                           /* b of one ms */
    double logOne, scale, offset;
    if (out <= 0.0) {
        return;
    }
    logOne = log1p(-out);
    scale = exp(n * logOne);
    offset = in * -expm1(n * logOne) / out;
    pattern->logs[k] += n * logOne;
    pattern->offsets[k] = scale * pattern->offsets[k] + offset;
}

static int ParsePattern(Tcl_Interp *interp, const Map *map, Tcl_Obj *runs, Pattern **result)
{
    int nc = map->capture, ne = map->emission, bins = nc * ne + nc;
    Tcl_Size size;
    Tcl_Obj **items;
    Tcl_WideInt total = 0;
    Pattern *pattern;
    double *growC, *shrinkE;
    if (Tcl_ListObjGetElements(NULL, runs, &size, &items) != TCL_OK || size == 0 || size % 2) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("a step pattern is a list of level and ms pairs", -1));
        return TCL_ERROR;
    }
    for (Tcl_Size k = 0; k < size; k += 2) {
        double level;
        Tcl_WideInt length;
        if (Tcl_GetDoubleFromObj(NULL, items[k], &level) != TCL_OK || !(level >= 0.0 && level <= 1.0)) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("step pattern level '%s' is not a probability from 0 to 1",
                                                   Tcl_GetString(items[k])));
            return TCL_ERROR;
        }
        if (Tcl_GetWideIntFromObj(NULL, items[k + 1], &length) != TCL_OK || length < 1) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("step pattern run '%s' ms is not a positive whole number",
                                                   Tcl_GetString(items[k + 1])));
            return TCL_ERROR;
        }
        total += length;
    }
    if (total != PATTERN_MS) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("a step pattern lasts %d ms, not %lld ms",
                                               PATTERN_MS, (long long)total));
        return TCL_ERROR;
    }
    pattern = (Pattern *)ckalloc(sizeof(Pattern));
    pattern->bins = bins;
    pattern->logs = (double *)ckalloc(sizeof(double) * bins);
    pattern->offsets = (double *)ckalloc(sizeof(double) * bins);
    pattern->stressed = 0.0;
    memset(pattern->logs, 0, sizeof(double) * bins);
    memset(pattern->offsets, 0, sizeof(double) * bins);
    growC = (double *)ckalloc(sizeof(double) * nc);
    shrinkE = (double *)ckalloc(sizeof(double) * ne);
    for (int i = 0; i < nc; i++) {
        growC[i] = -expm1(-STEP_S / map->tauc[i]);
    }
    for (int j = 0; j < ne; j++) {
        shrinkE[j] = -expm1(-STEP_S / map->taue[j]);
    }
    for (Tcl_Size k = 0; k < size; k += 2) {
        double level, length;
        Tcl_WideInt whole;
        Tcl_GetDoubleFromObj(NULL, items[k], &level);
        Tcl_GetWideIntFromObj(NULL, items[k + 1], &whole);
        length = (double)whole;
        pattern->stressed += level * length;
        for (int i = 0; i < nc; i++) {
            for (int j = 0; j < ne; j++) {
                ComposeRun(pattern, i * ne + j, level, length, growC[i], shrinkE[j]);
            }
            ComposeRun(pattern, nc * ne + i, level, length, growC[i], 0.0);
        }
    }
    pattern->scales = (double *)ckalloc(sizeof(double) * bins);
    for (int k = 0; k < bins; k++) {
        pattern->scales[k] = exp(pattern->logs[k]);
    }
    ckfree((char *)growC);
    ckfree((char *)shrinkE);
    *result = pattern;
    return TCL_OK;
}

/* The expected one-minute step of the binary Markov chain of waveform
   class markov: on goes off with chance P10 and off goes on with P01 at each
   millisecond, and RELAX ms are added to every off run, from the chain's
   stationary distribution at the first millisecond. Every path's step of a
   bin is affine, so the expected step is E[a] P + E[b], and both are
   carried per chain state through the 60,000 ms. The added relaxation is a
   fixed delay, carried in a ring of RELAX entries, each with the ms at
   which its value stands. The probability of stress at each ms comes from
   the same recursion with a = 1 and b = 0, and its sum is the expected
   stressed ms. */

typedef struct Ring {
    double a, b;
    int time;
} Ring;

/* One bin, or with a = 1, b = 0 and a RECORD array the chance of stress
   at each ms, which is then written to RECORD and used by no b term. */
static void MarkovBin(double a1, double b1, double a0, double p10, double p01, int relax,
                      const double *onChance, double *record, Ring *ring, double *powers,
                      double *ea, double *eb)
{
    double on = 1.0 / p10, off = 1.0 / p01, total = on + relax + off;
    double aOn = on / total * a1, bOn = on / total * b1;
    double aOff = off / total * a0, bOff = 0.0;
    powers[0] = 1.0;
    for (int n = 1; n <= relax; n++) {
        powers[n] = powers[n - 1] * a0;
    }
    /* the added state with m ms left at ms 0 leaves at ms m */
    for (int m = 1; m <= relax; m++) {
        ring[m % relax].a = a0 / total;
        ring[m % relax].b = 0.0;
        ring[m % relax].time = 0;
    }
    if (record != NULL) {
        record[0] = aOn;
    }
    for (int t = 1; t < PATTERN_MS; t++) {
        double leftA, leftB, nextOnA, nextOnB;
        if (relax) {
            Ring *slot = &ring[t % relax];
            double scale = powers[t - 1 - slot->time];
            leftA = slot->a * scale;
            leftB = slot->b * scale;
            slot->a = a0 * p10 * aOn;
            slot->b = a0 * p10 * bOn;
            slot->time = t;
        } else {
            leftA = p10 * aOn;
            leftB = p10 * bOn;
        }
        nextOnA = a1 * ((1.0 - p10) * aOn + p01 * aOff);
        nextOnB = a1 * ((1.0 - p10) * bOn + p01 * bOff) + (record == NULL ? b1 * onChance[t] : 0.0);
        aOff = a0 * ((1.0 - p01) * aOff + leftA);
        bOff = a0 * ((1.0 - p01) * bOff + leftB);
        aOn = nextOnA;
        bOn = nextOnB;
        if (record != NULL) {
            record[t] = aOn;
        }
    }
    *ea = aOn + aOff;
    *eb = bOn + bOff;
    for (int k = 0; k < relax; k++) {
        double scale = powers[PATTERN_MS - 1 - ring[k].time];
        *ea += ring[k].a * scale;
        *eb += ring[k].b * scale;
    }
}

static int MarkovPattern(Tcl_Interp *interp, const Map *map, Tcl_Obj *const objv[], Pattern **result)
{
    int nc = map->capture, ne = map->emission, bins = nc * ne + nc, relax;
    double p10, p01, *onChance, *powers;
    Ring *ring;
    Pattern *pattern;
    if (Tcl_GetDoubleFromObj(NULL, objv[0], &p10) != TCL_OK || !(p10 > 0.0 && p10 < 1.0)
        || Tcl_GetDoubleFromObj(NULL, objv[1], &p01) != TCL_OK || !(p01 > 0.0 && p01 < 1.0)) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("Markov step chances '%s' and '%s' are not both strictly between 0 and 1",
                                               Tcl_GetString(objv[0]), Tcl_GetString(objv[1])));
        return TCL_ERROR;
    }
    if (Tcl_GetIntFromObj(NULL, objv[2], &relax) != TCL_OK || relax < 0 || relax >= PATTERN_MS) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("added relaxation '%s' ms is not a whole number from 0 to %d",
                                               Tcl_GetString(objv[2]), PATTERN_MS - 1));
        return TCL_ERROR;
    }
    onChance = (double *)ckalloc(sizeof(double) * PATTERN_MS);
    powers = (double *)ckalloc(sizeof(double) * (relax + 1));
    ring = (Ring *)ckalloc(sizeof(Ring) * (relax ? relax : 1));
    pattern = (Pattern *)ckalloc(sizeof(Pattern));
    pattern->bins = bins;
    pattern->logs = (double *)ckalloc(sizeof(double) * bins);
    pattern->scales = (double *)ckalloc(sizeof(double) * bins);
    pattern->offsets = (double *)ckalloc(sizeof(double) * bins);

    /* the chance of stress at each ms: a = 1, b = 0 carries the mass */
    {
        double mass, unused;
        MarkovBin(1.0, 0.0, 1.0, p10, p01, relax, NULL, onChance, ring, powers, &mass, &unused);
        pattern->stressed = 0.0;
        for (int t = 0; t < PATTERN_MS; t++) {
            pattern->stressed += onChance[t];
        }
    }
    for (int i = 0; i < nc; i++) {
        double grow = -expm1(-STEP_S / map->tauc[i]);
        for (int j = 0; j < ne; j++) {
            double shrink = -expm1(-STEP_S / map->taue[j]);
            int k = i * ne + j;
            MarkovBin(1.0 - grow, grow, 1.0 - shrink, p10, p01, relax, onChance, NULL, ring, powers,
                      &pattern->scales[k], &pattern->offsets[k]);
        }
        MarkovBin(1.0 - grow, grow, 1.0, p10, p01, relax, onChance, NULL, ring, powers,
                  &pattern->scales[nc * ne + i], &pattern->offsets[nc * ne + i]);
    }
    for (int k = 0; k < bins; k++) {
        pattern->logs[k] = log(pattern->scales[k]);
    }
    ckfree((char *)onChance);
    ckfree((char *)powers);
    ckfree((char *)ring);
    *result = pattern;
    return TCL_OK;
}

static void ApplyPattern(const Pattern *pattern, double *occupancy)
{
    for (int k = 0; k < pattern->bins; k++) {
        double next = pattern->scales[k] * occupancy[k] + pattern->offsets[k];
        occupancy[k] = next < 1.0 ? next : 1.0;
    }
}

static int FindPattern(Tcl_Interp *interp, Registry *registry, const Map *map, Tcl_Obj *name, Pattern **pattern)
{
    Tcl_HashEntry *entry = Tcl_FindHashEntry(&registry->patterns, Tcl_GetString(name));
    if (entry == NULL) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("no step pattern '%s' is made", Tcl_GetString(name)));
        return TCL_ERROR;
    }
    *pattern = (Pattern *)Tcl_GetHashValue(entry);
    if ((*pattern)->bins != Occupancies(map)) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("step pattern '%s' was made for a map of another size",
                                               Tcl_GetString(name)));
        return TCL_ERROR;
    }
    return TCL_OK;
}

/* One exact step: reconstruct, apply the pattern, measure. */
static int ExactStep(Work *work, Map *map, const Pattern *pattern, double logTc, double x, double h,
                     double *occupancy, State *next)
{
    double seconds = (logTc == -INFINITY ? 0.0 : pow(10.0, logTc)) + pattern->stressed * STEP_S;
    Reconstruct(work, logTc, x, h, occupancy);
    ApplyPattern(pattern, occupancy);
    return Measure(work, map, occupancy, seconds > 0.0 ? log10(seconds) : NAN, next);
}

/* PHASE SPACES */
/* Axes: virtual stress time t_c in s (the permanent-shift axis, since the
   permanent shift is a function of it alone), transient over reach, and H.
   Each point holds the next t_c, x and H, with index ((t * nx) + x) * nh + h. */

typedef struct Space {
    int nt, nx, nh;
    double *tc, *x, *h;
    double *next;
} Space;

static void FreeSpace(Space *space)
{
    if (space == NULL) {
        return;
    }
    ckfree((char *)space->tc);
    ckfree((char *)space->x);
    ckfree((char *)space->h);
    ckfree((char *)space->next);
    ckfree((char *)space);
}

static int GetAxis(Tcl_Interp *interp, Tcl_Obj *list, const char *what, double **values, int *count)
{
    if (GetDoubles(interp, list, what, -1, 0, values, count) != TCL_OK) {
        return TCL_ERROR;
    }
    if (*count < 2 || (*values)[0] != 0.0) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("the %s must start at 0 and hold two points or more", what));
        ckfree((char *)*values);
        return TCL_ERROR;
    }
    for (int k = 1; k < *count; k++) {
        if (!((*values)[k] > (*values)[k - 1])) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("the %s does not rise at point %d", what, k + 1));
            ckfree((char *)*values);
            return TCL_ERROR;
        }
    }
    return TCL_OK;
}

static int GetAxes(Tcl_Interp *interp, Tcl_Obj *const objv[], Space **result)
{
    Space *space = (Space *)ckalloc(sizeof(Space));
    memset(space, 0, sizeof(Space));
    if (GetAxis(interp, objv[0], "stress-time axis", &space->tc, &space->nt) != TCL_OK
        || GetAxis(interp, objv[1], "scaled transient axis", &space->x, &space->nx) != TCL_OK
        || GetAxis(interp, objv[2], "H axis", &space->h, &space->nh) != TCL_OK) {
        FreeSpace(space);
        return TCL_ERROR;
    }
    if (space->x[space->nx - 1] != 1.0) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("the scaled transient axis must end at 1", -1));
        FreeSpace(space);
        return TCL_ERROR;
    }
    *result = space;
    return TCL_OK;
}

static int StoreSpace(Tcl_Interp *interp, Registry *registry, Tcl_Obj *name, Space *space)
{
    int isNew;
    Tcl_HashEntry *entry = Tcl_CreateHashEntry(&registry->spaces, Tcl_GetString(name), &isNew);
    (void)interp;
    if (!isNew) {
        FreeSpace((Space *)Tcl_GetHashValue(entry));
    }
    Tcl_SetHashValue(entry, space);
    return TCL_OK;
}

/* Every point of one stress-time row shares its capture profile, so the
   step is folded into each emission column once a row: a bin's next
   occupancy is a P + b with P = capture x emission profile, so a column's
   next transient shift is its emission profile times the sum of T a
   capture over the column, plus the sum of T b. The clamp of a bin at 1
   only ever takes off rounding, and is left out. */
static int BuildSpace(Tcl_Interp *interp, Map *map, const Pattern *pattern, Space *space)
{
    Work work;
    int nc = map->capture, ne = map->emission;
    int points = space->nt * space->nx * space->nh, code = TCL_OK;
    double *held = (double *)ckalloc(sizeof(double) * ne);
    double *added = (double *)ckalloc(sizeof(double) * ne);
    space->next = (double *)ckalloc(sizeof(double) * 3 * points);
    OpenWork(&work, map);
    for (int t = 0; t < space->nt && code == TCL_OK; t++) {
        double logTc = space->tc[t] > 0.0 ? log10(space->tc[t]) : -INFINITY;
        double seconds = space->tc[t] + pattern->stressed * STEP_S, permanent = 0.0, reach;
        double guess = seconds > 0.0 ? log10(seconds) : NAN;
        CaptureProfile(&work, logTc);
        reach = Reach(&work);
        for (int j = 0; j < ne; j++) {
            held[j] = 0.0;
            added[j] = 0.0;
        }
        for (int i = 0; i < nc; i++) {
            const double *row = map->transient + i * ne;
            const double *scales = pattern->scales + i * ne, *offsets = pattern->offsets + i * ne;
            double level = work.capture[i], next;
            for (int j = 0; j < ne; j++) {
                held[j] += row[j] * scales[j] * level;
                added[j] += row[j] * offsets[j];
            }
            next = pattern->scales[nc * ne + i] * level + pattern->offsets[nc * ne + i];
            permanent += map->permanent[i] * (next < 1.0 ? next : 1.0);
        }
        for (int ix = 0; ix < space->nx && code == TCL_OK; ix++) {
            for (int ih = 0; ih < space->nh; ih++) {
                State next;
                double *value = space->next + 3 * ((t * space->nx + ix) * space->nh + ih);
                double logTe;
                CaptureProfile(&work, logTc);
                logTe = EmissionLog(&work, space->h[ih], space->x[ix] * reach, reach);
                if (logTe == INFINITY) {
                    memset(work.profile, 0, sizeof(double) * ne);
                } else {
                    EmissionProfile(&work, logTe, space->h[ih]);
                }
                for (int j = 0; j < ne; j++) {
                    work.filled[j] = work.profile[j] * held[j] + added[j];
                }
                if (MeasureFilled(&work, map, permanent, guess, &next) != TCL_OK) {
                    Tcl_SetObjResult(interp, Tcl_ObjPrintf(
                        "the step from stress time %.6g s leaves the permanent shift the map holds", space->tc[t]));
                    code = TCL_ERROR;
                    break;
                }
                value[0] = next.logTc == -INFINITY ? 0.0 : pow(10.0, next.logTc);
                value[1] = next.x;
                value[2] = next.h;
            }
        }
    }
    CloseWork(&work);
    ckfree((char *)held);
    ckfree((char *)added);
    return code;
}

/* Cell and fraction of VALUE on an axis; -1 when above its top. */
static int Locate(const double *axis, int count, double value, double *fraction)
{
    int low = 0, high = count - 1;
    if (value > axis[count - 1]) {
        return -1;
    }
    if (value <= axis[0]) {
        *fraction = 0.0;
        return 0;
    }
    while (high - low > 1) {
        int middle = (low + high) / 2;
        if (axis[middle] <= value) {
            low = middle;
        } else {
            high = middle;
        }
    }
    *fraction = (value - axis[low]) / (axis[low + 1] - axis[low]);
    return low;
}

/* Trilinear interpolation of the next state. Returns 1 when the state lies
   off the stress-time or H axis. */
static int Interpolate(const Space *space, const double *state, double *next)
{
    double ft, fx, fh;
    int t = Locate(space->tc, space->nt, state[0], &ft);
    int x = Locate(space->x, space->nx, state[1], &fx);
    int h = Locate(space->h, space->nh, state[2], &fh);
    if (t < 0 || h < 0) {
        return 1;
    }
    if (x < 0) {
        x = space->nx - 2;
        fx = 1.0;
    }
    for (int v = 0; v < 3; v++) {
        next[v] = 0.0;
    }
    for (int corner = 0; corner < 8; corner++) {
        int dt = corner & 1, dx = (corner >> 1) & 1, dh = (corner >> 2) & 1;
        double weight = (dt ? ft : 1.0 - ft) * (dx ? fx : 1.0 - fx) * (dh ? fh : 1.0 - fh);
        const double *value;
        if (weight == 0.0) {
            continue;
        }
        value = space->next + 3 * (((t + dt) * space->nx + x + dx) * space->nh + h + dh);
        for (int v = 0; v < 3; v++) {
            next[v] += weight * value[v];
        }
    }
    return 0;
}

static int FindSpace(Tcl_Interp *interp, Registry *registry, Tcl_Obj *name, Space **space)
{
    Tcl_HashEntry *entry = Tcl_FindHashEntry(&registry->spaces, Tcl_GetString(name));
    if (entry == NULL) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("no phase space '%s' is loaded", Tcl_GetString(name)));
        return TCL_ERROR;
    }
    *space = (Space *)Tcl_GetHashValue(entry);
    return TCL_OK;
}

static Tcl_Obj *StateObj(const double *state)
{
    Tcl_Obj *items[3];
    for (int v = 0; v < 3; v++) {
        items[v] = Tcl_NewDoubleObj(state[v]);
    }
    return Tcl_NewListObj(3, items);
}

static int GetState(Tcl_Interp *interp, Tcl_Obj *list, double *state)
{
    Tcl_Size size;
    Tcl_Obj **items;
    if (Tcl_ListObjGetElements(NULL, list, &size, &items) != TCL_OK || size != 3) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("a phase-space state is {stress_time_s scaled_transient H}", -1));
        return TCL_ERROR;
    }
    for (int v = 0; v < 3; v++) {
        if (Tcl_GetDoubleFromObj(NULL, items[v], &state[v]) != TCL_OK || !isfinite(state[v]) || state[v] < 0.0) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("phase-space state value '%s' is not a non-negative number",
                                                   Tcl_GetString(items[v])));
            return TCL_ERROR;
        }
    }
    if (state[1] > 1.0) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("a scaled transient shift of %.17g is above what the map holds", state[1]));
        return TCL_ERROR;
    }
    return TCL_OK;
}

/* COMMANDS */

static Tcl_Obj *StateDict(const State *state)
{
    Tcl_Obj *result = Tcl_NewDictObj();
    PutDouble(result, "permanent", state->permanent);
    PutDouble(result, "transient", state->transient);
    PutDouble(result, "stress_time", state->logTc == -INFINITY ? 0.0 : pow(10.0, state->logTc));
    PutDouble(result, "scaled", state->x);
    PutDouble(result, "healability", state->h);
    PutDouble(result, "band", state->band);
    PutDouble(result, "reach", state->reach);
    return result;
}

static int GetNonNegative(Tcl_Interp *interp, Tcl_Obj *value, const char *what, double *result)
{
    if (Tcl_GetDoubleFromObj(NULL, value, result) != TCL_OK || !isfinite(*result) || *result < 0.0) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("%s '%s' is not a non-negative number", what, Tcl_GetString(value)));
        return TCL_ERROR;
    }
    return TCL_OK;
}

/* State of PERMANENT mV: log10 t_c, or an error beyond the map. */
static int StressLog(Tcl_Interp *interp, const Map *map, double permanent, double *logTc)
{
    *logTc = CaptureLog(map, permanent);
    if (isnan(*logTc)) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("a permanent shift of %.6g mV is beyond the %.6g mV the map holds",
                                               permanent, PermanentAt(map, INFINITY)));
        return TCL_ERROR;
    }
    return TCL_OK;
}

/* nbti::psb measure MAP OCC | occupancy MAP PERM TRAN H | state MAP PERM TRAN H
   | shifts MAP TC X H | step MAP PATTERN TC X H | band MAP */
static int PsbCmd(ClientData clientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    Registry *registry = (Registry *)clientData;
    const char *verb;
    Map *map;
    Work work;
    int code = TCL_ERROR;
    if (objc < 3) {
        Tcl_WrongNumArgs(interp, 1, objv, "measure|occupancy|state|shifts|step|band MAP ?arg ...?");
        return TCL_ERROR;
    }
    verb = Tcl_GetString(objv[1]);
    if (FindMap(interp, registry, objv[2], &map) != TCL_OK) {
        return TCL_ERROR;
    }
    OpenWork(&work, map);
    if (strcmp(verb, "measure") == 0 && objc == 4) {
        double *occupancy = (double *)ckalloc(sizeof(double) * Occupancies(map));
        State state;
        if (GetOccupancy(interp, map, objv[3], occupancy) == TCL_OK) {
            if (Measure(&work, map, occupancy, NAN, &state) != TCL_OK) {
                Tcl_SetObjResult(interp, Tcl_NewStringObj("the occupancy's permanent shift is beyond the map", -1));
            } else {
                Tcl_SetObjResult(interp, StateDict(&state));
                code = TCL_OK;
            }
        }
        ckfree((char *)occupancy);
    } else if ((strcmp(verb, "occupancy") == 0 || strcmp(verb, "state") == 0) && objc == 6) {
        double permanent, transient, h, logTc, reach;
        if (GetNonNegative(interp, objv[3], "permanent shift", &permanent) == TCL_OK
            && GetNonNegative(interp, objv[4], "transient shift", &transient) == TCL_OK
            && GetNonNegative(interp, objv[5], "H", &h) == TCL_OK
            && StressLog(interp, map, permanent, &logTc) == TCL_OK) {
            CaptureProfile(&work, logTc);
            reach = Reach(&work);
            if (transient > reach * (1.0 + 1e-12) + 1e-300) {
                Tcl_SetObjResult(interp, Tcl_ObjPrintf(
                    "a transient shift of %.6g mV is above the %.6g mV the map holds at a permanent shift of %.6g mV",
                    transient, reach, permanent));
            } else if (strcmp(verb, "state") == 0) {
                double state[3];
                state[0] = logTc == -INFINITY ? 0.0 : pow(10.0, logTc);
                state[1] = reach > 0.0 ? fmin(1.0, transient / reach) : 0.0;
                state[2] = h;
                Tcl_SetObjResult(interp, StateObj(state));
                code = TCL_OK;
            } else {
                double *occupancy = (double *)ckalloc(sizeof(double) * Occupancies(map));
                Reconstruct(&work, logTc, reach > 0.0 ? fmin(1.0, transient / reach) : 0.0, h, occupancy);
                Tcl_SetObjResult(interp, OccupancyObj(map, occupancy));
                ckfree((char *)occupancy);
                code = TCL_OK;
            }
        }
    } else if (strcmp(verb, "shifts") == 0 && objc == 4) {
        double state[3];
        if (GetState(interp, objv[3], state) == TCL_OK) {
            double logTc = state[0] > 0.0 ? log10(state[0]) : -INFINITY;
            Tcl_Obj *pair[2];
            CaptureProfile(&work, logTc);
            pair[0] = Tcl_NewDoubleObj(PermanentAt(map, logTc));
            pair[1] = Tcl_NewDoubleObj(state[1] * Reach(&work));
            Tcl_SetObjResult(interp, Tcl_NewListObj(2, pair));
            code = TCL_OK;
        }
    } else if (strcmp(verb, "step") == 0 && objc == 5) {
        Pattern *pattern;
        double state[3];
        if (FindPattern(interp, registry, map, objv[3], &pattern) == TCL_OK
            && GetState(interp, objv[4], state) == TCL_OK) {
            double *occupancy = (double *)ckalloc(sizeof(double) * Occupancies(map));
            State next;
            if (ExactStep(&work, map, pattern, state[0] > 0.0 ? log10(state[0]) : -INFINITY,
                          state[1], state[2], occupancy, &next) != TCL_OK) {
                Tcl_SetObjResult(interp, Tcl_NewStringObj("the step leaves the permanent shift the map holds", -1));
            } else {
                Tcl_SetObjResult(interp, StateDict(&next));
                code = TCL_OK;
            }
            ckfree((char *)occupancy);
        }
    } else if (strcmp(verb, "band") == 0 && objc == 3) {
        Tcl_Obj *result = Tcl_NewListObj(0, NULL);
        if (map->band == NULL) {
            FillBandTable(map);
        }
        for (int entry = 0; entry < TABLE_ENTRIES; entry++) {
            Tcl_ListObjAppendElement(NULL, result, Tcl_NewDoubleObj(entry * TABLE_STEP));
            Tcl_ListObjAppendElement(NULL, result, Tcl_NewDoubleObj(map->band[entry]));
        }
        Tcl_SetObjResult(interp, result);
        code = TCL_OK;
    } else {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf(
            "usage: nbti::psb measure MAP OCCUPANCY | occupancy MAP PERM TRAN H | state MAP PERM TRAN H"
            " | shifts MAP STATE | step MAP PATTERN STATE | band MAP (got '%s' with %d words)", verb, objc - 1));
    }
    CloseWork(&work);
    return code;
}

/* nbti::pattern create NAME MAP RUNS | markov NAME MAP P10 P01 RELAX
   | apply NAME MAP OCCUPANCY | delete NAME; create and markov give the
   expected stressed ms */
static int PatternCmd(ClientData clientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    Registry *registry = (Registry *)clientData;
    const char *verb = objc > 1 ? Tcl_GetString(objv[1]) : "";
    if ((strcmp(verb, "create") == 0 && objc == 5) || (strcmp(verb, "markov") == 0 && objc == 7)) {
        Map *map;
        Pattern *pattern;
        int isNew;
        Tcl_HashEntry *entry;
        if (FindMap(interp, registry, objv[3], &map) != TCL_OK) {
            return TCL_ERROR;
        }
        if (objc == 5 ? ParsePattern(interp, map, objv[4], &pattern) != TCL_OK
                      : MarkovPattern(interp, map, objv + 4, &pattern) != TCL_OK) {
            return TCL_ERROR;
        }
        entry = Tcl_CreateHashEntry(&registry->patterns, Tcl_GetString(objv[2]), &isNew);
        if (!isNew) {
            FreePattern((Pattern *)Tcl_GetHashValue(entry));
        }
        Tcl_SetHashValue(entry, pattern);
        Tcl_SetObjResult(interp, Tcl_NewDoubleObj(pattern->stressed));
        return TCL_OK;
    }
    if (strcmp(verb, "apply") == 0 && objc == 5) {
        Map *map;
        Pattern *pattern;
        double *occupancy;
        if (FindMap(interp, registry, objv[3], &map) != TCL_OK
            || FindPattern(interp, registry, map, objv[2], &pattern) != TCL_OK) {
            return TCL_ERROR;
        }
        occupancy = (double *)ckalloc(sizeof(double) * Occupancies(map));
        if (GetOccupancy(interp, map, objv[4], occupancy) != TCL_OK) {
            ckfree((char *)occupancy);
            return TCL_ERROR;
        }
        ApplyPattern(pattern, occupancy);
        Tcl_SetObjResult(interp, OccupancyObj(map, occupancy));
        ckfree((char *)occupancy);
        return TCL_OK;
    }
    if (strcmp(verb, "delete") == 0 && objc == 3) {
        Tcl_HashEntry *entry = Tcl_FindHashEntry(&registry->patterns, Tcl_GetString(objv[2]));
        if (entry != NULL) {
            FreePattern((Pattern *)Tcl_GetHashValue(entry));
            Tcl_DeleteHashEntry(entry);
        }
        return TCL_OK;
    }
    Tcl_WrongNumArgs(interp, 1, objv, "create NAME MAP RUNS | markov NAME MAP P10 P01 RELAX | apply NAME MAP OCCUPANCY | delete NAME");
    return TCL_ERROR;
}

/* nbti::space build NAME MAP PATTERN TCAXIS XAXIS HAXIS -> next-state values
   | load NAME TCAXIS XAXIS HAXIS VALUES | write NAME PATH HEADER | delete NAME;
   write puts the lines of HEADER, a row of 3 NH values for each t and x,
   each to 17 digits so that it reads back to the same double, and an end
   line */
static int SpaceCmd(ClientData clientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    Registry *registry = (Registry *)clientData;
    const char *verb = objc > 1 ? Tcl_GetString(objv[1]) : "";
    if (strcmp(verb, "build") == 0 && objc == 8) {
        Map *map;
        Pattern *pattern;
        Space *space;
        Tcl_Obj *result;
        int points;
        if (FindMap(interp, registry, objv[3], &map) != TCL_OK
            || FindPattern(interp, registry, map, objv[4], &pattern) != TCL_OK
            || GetAxes(interp, objv + 5, &space) != TCL_OK) {
            return TCL_ERROR;
        }
        if (BuildSpace(interp, map, pattern, space) != TCL_OK) {
            FreeSpace(space);
            return TCL_ERROR;
        }
        points = space->nt * space->nx * space->nh;
        result = Tcl_NewListObj(0, NULL);
        for (int k = 0; k < 3 * points; k++) {
            Tcl_ListObjAppendElement(NULL, result, Tcl_NewDoubleObj(space->next[k]));
        }
        StoreSpace(interp, registry, objv[2], space);
        Tcl_SetObjResult(interp, result);
        return TCL_OK;
    }
    if (strcmp(verb, "load") == 0 && objc == 7) {
        Space *space;
        int points, found;
        if (GetAxes(interp, objv + 3, &space) != TCL_OK) {
            return TCL_ERROR;
        }
        points = space->nt * space->nx * space->nh;
        if (GetDoubles(interp, objv[6], "phase-space value list", 3 * points, 0, &space->next, &found) != TCL_OK) {
            FreeSpace(space);
            return TCL_ERROR;
        }
        StoreSpace(interp, registry, objv[2], space);
        return TCL_OK;
    }
    if (strcmp(verb, "write") == 0 && objc == 5) {
        Space *space;
        Tcl_Obj **lines;
        Tcl_Size count;
        FILE *file;
        int width, rows, failed;
        if (FindSpace(interp, registry, objv[2], &space) != TCL_OK) {
            return TCL_ERROR;
        }
        if (Tcl_ListObjGetElements(interp, objv[4], &count, &lines) != TCL_OK) {
            return TCL_ERROR;
        }
        file = fopen(Tcl_GetString(objv[3]), "w");
        if (file == NULL) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("could not write phase space %s: %s",
                                                   Tcl_GetString(objv[3]), strerror(errno)));
            return TCL_ERROR;
        }
        for (Tcl_Size line = 0; line < count; line++) {
            fprintf(file, "%s\n", Tcl_GetString(lines[line]));
        }
        width = 3 * space->nh;
        rows = space->nt * space->nx;
        for (int row = 0; row < rows; row++) {
            fprintf(file, "row %d", row);
            for (int k = 0; k < width; k++) {
                fprintf(file, " %.17g", space->next[row * width + k]);
            }
            fputc('\n', file);
        }
        fputs("end\n", file);
        failed = ferror(file);
        if (fclose(file) != 0 || failed) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("could not write phase space %s", Tcl_GetString(objv[3])));
            return TCL_ERROR;
        }
        return TCL_OK;
    }
    if (strcmp(verb, "delete") == 0 && objc == 3) {
        Tcl_HashEntry *entry = Tcl_FindHashEntry(&registry->spaces, Tcl_GetString(objv[2]));
        if (entry != NULL) {
            FreeSpace((Space *)Tcl_GetHashValue(entry));
            Tcl_DeleteHashEntry(entry);
        }
        return TCL_OK;
    }
    Tcl_WrongNumArgs(interp, 1, objv,
                     "build NAME MAP PATTERN TCAXIS XAXIS HAXIS | load NAME TCAXIS XAXIS HAXIS VALUES | write NAME PATH HEADER | delete NAME");
    return TCL_ERROR;
}

/* nbti::walk SPACES STATE COUNT ?-first K? ?-tolerance T? ?-states?
   Steps through the spaces in turn from space K. A scaled transient above
   1 by at most T is clamped to 1 and counted; above that, or off the
   stress-time or H axis, the walk stops with an error naming the step. */
static int WalkCmd(ClientData clientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    Registry *registry = (Registry *)clientData;
    Tcl_Size spaceCount;
    Tcl_Obj **names, *result, *states = NULL;
    Space **spaces;
    double state[3], tolerance = 0.0, largest = 0.0;
    Tcl_WideInt count, first = 0, clamps = 0;
    int code = TCL_ERROR;
    if (objc < 4) {
        Tcl_WrongNumArgs(interp, 1, objv, "SPACES STATE COUNT ?-first K? ?-tolerance T? ?-states?");
        return TCL_ERROR;
    }
    if (Tcl_ListObjGetElements(interp, objv[1], &spaceCount, &names) != TCL_OK || spaceCount == 0) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("no phase space is named", -1));
        return TCL_ERROR;
    }
    if (GetState(interp, objv[2], state) != TCL_OK) {
        return TCL_ERROR;
    }
    if (Tcl_GetWideIntFromObj(NULL, objv[3], &count) != TCL_OK || count < 0) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("step count '%s' is not a whole number of at least 0",
                                               Tcl_GetString(objv[3])));
        return TCL_ERROR;
    }
    for (int arg = 4; arg < objc; arg++) {
        const char *option = Tcl_GetString(objv[arg]);
        if (strcmp(option, "-states") == 0) {
            states = Tcl_NewListObj(0, NULL);
        } else if (strcmp(option, "-first") == 0 && arg + 1 < objc) {
            if (Tcl_GetWideIntFromObj(NULL, objv[++arg], &first) != TCL_OK || first < 0) {
                Tcl_SetObjResult(interp, Tcl_NewStringObj("-first takes a whole number of at least 0", -1));
                return TCL_ERROR;
            }
        } else if (strcmp(option, "-tolerance") == 0 && arg + 1 < objc) {
            if (GetNonNegative(interp, objv[++arg], "-tolerance", &tolerance) != TCL_OK) {
                return TCL_ERROR;
            }
        } else {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("unknown or incomplete option '%s': -first, -tolerance or -states", option));
            if (states != NULL) {
                Tcl_DecrRefCount(states);
            }
            return TCL_ERROR;
        }
    }
    spaces = (Space **)ckalloc(sizeof(Space *) * spaceCount);
    for (Tcl_Size k = 0; k < spaceCount; k++) {
        if (FindSpace(interp, registry, names[k], &spaces[k]) != TCL_OK) {
            goto done;
        }
    }
    for (Tcl_WideInt step = 0; step < count; step++) {
        const Space *space = spaces[(first + step) % spaceCount];
        double next[3];
        if (Interpolate(space, state, next) || next[0] > space->tc[space->nt - 1]
            || next[2] > space->h[space->nh - 1]) {
            const char *axis = (state[0] > space->tc[space->nt - 1] || next[0] > space->tc[space->nt - 1])
                ? "permanent-shift" : "H";
            Tcl_SetObjResult(interp, Tcl_ObjPrintf(
                "the trajectory leaves the %s axis at step %lld (stress time %.6g s, H %.4g decades)",
                axis, (long long)(step + 1), state[0], state[2]));
            Tcl_SetErrorCode(interp, "ZD", "PSB", "OFF_GRID", NULL);
            goto done;
        }
        if (next[1] > 1.0) {
            if (next[1] - 1.0 > largest) {
                largest = next[1] - 1.0;
            }
            if (next[1] > 1.0 + tolerance) {
                Tcl_SetObjResult(interp, Tcl_ObjPrintf(
                    "the trajectory's transient shift is %.6g of what the map holds at step %lld, above the clamp tolerance of %.6g",
                    next[1], (long long)(step + 1), tolerance));
                Tcl_SetErrorCode(interp, "ZD", "PSB", "OFF_GRID", NULL);
                goto done;
            }
            next[1] = 1.0;
            clamps++;
        }
        if (next[1] < 0.0) {
            next[1] = 0.0;
        }
        memcpy(state, next, sizeof(state));
        if (states != NULL) {
            Tcl_ListObjAppendElement(NULL, states, StateObj(state));
        }
    }
    result = Tcl_NewDictObj();
    Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("state", -1), StateObj(state));
    Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("clamps", -1), Tcl_NewWideIntObj(clamps));
    PutDouble(result, "largest_clamp", largest);
    if (states != NULL) {
        Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("states", -1), states);
        states = NULL;
    }
    Tcl_SetObjResult(interp, result);
    code = TCL_OK;
done:
    if (states != NULL) {
        Tcl_DecrRefCount(states);
    }
    ckfree((char *)spaces);
    return code;
}

void PsbFree(Registry *registry)
{
    Tcl_HashSearch search;
    Tcl_HashEntry *entry;
    for (entry = Tcl_FirstHashEntry(&registry->patterns, &search); entry != NULL; entry = Tcl_NextHashEntry(&search)) {
        FreePattern((Pattern *)Tcl_GetHashValue(entry));
    }
    Tcl_DeleteHashTable(&registry->patterns);
    for (entry = Tcl_FirstHashEntry(&registry->spaces, &search); entry != NULL; entry = Tcl_NextHashEntry(&search)) {
        FreeSpace((Space *)Tcl_GetHashValue(entry));
    }
    Tcl_DeleteHashTable(&registry->spaces);
}

int Psb_Init(Tcl_Interp *interp, Registry *registry)
{
    Tcl_InitHashTable(&registry->patterns, TCL_STRING_KEYS);
    Tcl_InitHashTable(&registry->spaces, TCL_STRING_KEYS);
    Tcl_CreateObjCommand(interp, "::nbti::psb", PsbCmd, registry, NULL);
    Tcl_CreateObjCommand(interp, "::nbti::pattern", PatternCmd, registry, NULL);
    Tcl_CreateObjCommand(interp, "::nbti::space", SpaceCmd, registry, NULL);
    Tcl_CreateObjCommand(interp, "::nbti::walk", WalkCmd, registry, NULL);
    return TCL_OK;
}
