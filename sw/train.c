// ------------------------------------------------------------------
// train.c: boost and h1 training by PRBS error counts
// ------------------------------------------------------------------
#include "train.h"

#include <stddef.h>
#include <string.h>

#define BOOSTS      16
#define H1_TOP      63
#define TRIM_TOP    63
#define COMPARATORS 4

struct session {
    train_read_fn        read;
    train_write_fn       write;
    train_wait_fn        wait;
    struct train_result *result;
    uint32_t             control;
    uint32_t             table[BOOSTS];
};

struct range {
    int32_t low;
    int32_t high;
    int32_t h1;
    int32_t score;
    int32_t row;
    int     clipped;
};

struct edges {
    int32_t low;
    int32_t high;
    int     valid;
};

// ------------------------------------------------------------------
// Registers and words
// ------------------------------------------------------------------

static int spend(struct session *session, uint32_t words)
{
    // Stop before the wait that would pass the budget, not after it.
    if (session->result->words + words > TRAIN_WORD_BUDGET)
        return TRAIN_BUDGET;
    session->wait(words);
    session->result->words += words;
    return TRAIN_OK;
}

static int trim_code(uint32_t trims, int comparator)
{
    return (int)((trims >> (8 * comparator)) & 0x3Fu);
}

static uint32_t shifted_trims(uint32_t trims, int32_t shift)
{
    uint32_t value = 0;

    for (int comparator = 0; comparator < COMPARATORS; comparator++) {
        int32_t code = trim_code(trims, comparator) + shift;
        value |= (uint32_t)code << (8 * comparator);
    }
    return value;
}

static int set_codes(struct session *session, int boost, int h1)
{
    uint32_t codes = (uint32_t)boost | ((uint32_t)h1 << 4);

    session->write(TRAIN_CODES, codes);
    if ((session->read(TRAIN_CODES) & TRAIN_CODES_MASK) != codes)
        return TRAIN_REGISTER_FAULT;
    if (session->read(TRAIN_TRIM) != session->table[boost])
        return TRAIN_REGISTER_FAULT;
    return TRAIN_OK;
}

static int set_shift(struct session *session, int boost, int32_t shift)
{
    uint32_t trims = shifted_trims(session->table[boost], shift);

    session->write(TRAIN_TRIM, trims);
    if (session->read(TRAIN_TRIM) != trims)
        return TRAIN_REGISTER_FAULT;
    return TRAIN_OK;
}

// One window: 1 when error-free, 0 when not, negative on a fault
static int window(struct session *session)
{
    uint32_t words;
    uint32_t errors;
    int      status;

    // Clear only once the words decided with the old codes have passed.
    status = spend(session, TRAIN_SETTLE_WORDS);
    if (status < 0)
        return status;

    session->write(TRAIN_CONTROL, session->control | TRAIN_CONTROL_CLEAR);
    status = spend(session, TRAIN_WINDOW_WORDS + TRAIN_LOCK_WORDS);
    if (status < 0)
        return status;

    words  = session->read(TRAIN_WORDS);
    errors = session->read(TRAIN_ERRORS);

    // Locked late but clean so far: top the window up once.
    if (errors == 0 && words > 0 && words < TRAIN_WINDOW_WORDS) {
        status = spend(session, TRAIN_WINDOW_WORDS - words + TRAIN_LOCK_WORDS);
        if (status < 0)
            return status;
        words  = session->read(TRAIN_WORDS);
        errors = session->read(TRAIN_ERRORS);
    }

    // WORDS is read before ERRORS, and words may count in between: read it
    // again before an error count beyond its words is taken as a fault.
    if ((uint64_t)errors > 64u * (uint64_t)words
        && (uint64_t)errors > 64u * (uint64_t)session->read(TRAIN_WORDS))
        return TRAIN_REGISTER_FAULT;

    // An eye that never lets the checker lock counts no word at all.
    return errors == 0 && words >= TRAIN_WINDOW_WORDS;
}

static int test_codes(struct session *session, int boost, int h1)
{
    int status = set_codes(session, boost, h1);

    return status < 0 ? status : window(session);
}

static int test_shift(struct session *session, int boost, int32_t shift)
{
    int status = set_shift(session, boost, shift);

    return status < 0 ? status : window(session);
}

static void trace_row(struct session *session, int32_t boost, int32_t low,
                      int32_t high, int32_t score)
{
    struct train_result *result = session->result;

    if (result->trace_length >= TRAIN_TRACE_ROWS)
        return;
    result->trace[result->trace_length][0] = boost;
    result->trace[result->trace_length][1] = low;
    result->trace[result->trace_length][2] = high;
    result->trace[result->trace_length][3] = score;
    result->trace_length++;
}

// ------------------------------------------------------------------
// Error-free h1 range
// ------------------------------------------------------------------

static int h1_range(struct session *session, int boost, struct range *range)
{
    enum { POINTS = H1_TOP / TRAIN_COARSE_STEP + 1 };
    int clean[POINTS];
    int first = -1;
    int length = 0;
    int status;

    range->low     = -1;
    range->high    = -1;
    range->h1      = -1;
    range->score   = -1;
    range->clipped = 0;
    range->row     = (int32_t)session->result->trace_length;

    // coarse steps
    for (int point = 0; point < POINTS; point++) {
        status = test_codes(session, boost, point * TRAIN_COARSE_STEP);
        if (status < 0)
            return status;
        clean[point] = status;
    }

    // longest error-free run
    for (int point = 0; point < POINTS;) {
        int end = point;

        while (end < POINTS && clean[end])
            end++;
        if (end - point > length) {
            first  = point;
            length = end - point;
        }
        point = end + 1;
    }
    if (length == 0) {
        trace_row(session, boost, -1, -1, -1);
        return TRAIN_OK;
    }

    // low edge
    int32_t low = first * TRAIN_COARSE_STEP;

    if (first > 0) {
        int32_t fail = low - TRAIN_COARSE_STEP;

        while (low - fail > 1) {
            int32_t middle = (low + fail) / 2;

            status = test_codes(session, boost, middle);
            if (status < 0)
                return status;
            if (status)
                low = middle;
            else
                fail = middle;
        }
    }

    // high edge
    int32_t high = (first + length - 1) * TRAIN_COARSE_STEP;

    if (first + length < POINTS) {
        int32_t fail = high + TRAIN_COARSE_STEP;

        while (fail - high > 1) {
            int32_t middle = (high + fail) / 2;

            status = test_codes(session, boost, middle);
            if (status < 0)
                return status;
            if (status)
                high = middle;
            else
                fail = middle;
        }
    }

    // score, or leave to the common shift
    range->low  = low;
    range->high = high;
    if (high - low + 1 >= TRAIN_MINIMUM_CODES) {
        if (low == 0) {
            range->clipped = 1;
        } else {
            range->h1    = (low + high) / 2;
            range->score = high - low;
        }
    }
    trace_row(session, boost, low, high, range->score);
    return TRAIN_OK;
}

// ------------------------------------------------------------------
// Common trim shift
// ------------------------------------------------------------------

// Widest error-free shift towards one rail, the calibrated trims being
// error-free. A shift that reaches the rail clean stops there.
static int shift_edge(struct session *session, int boost, int32_t reach,
                      int32_t sign, int32_t *edge)
{
    int32_t pass = 0;
    int32_t fail = reach;
    int     status;

    *edge = 0;
    if (reach == 0)
        return TRAIN_OK;

    status = test_shift(session, boost, sign * reach);
    if (status < 0)
        return status;
    if (status) {
        *edge = sign * reach;
        return TRAIN_OK;
    }

    while (fail - pass > 1) {
        int32_t middle = (pass + fail) / 2;

        status = test_shift(session, boost, sign * middle);
        if (status < 0)
            return status;
        if (status)
            pass = middle;
        else
            fail = middle;
    }
    *edge = sign * pass;
    return TRAIN_OK;
}

static int shift_edges(struct session *session, int boost, int h1,
                       struct edges *edges)
{
    uint32_t trims = session->table[boost];
    int32_t  reach_up = TRIM_TOP;
    int32_t  reach_down = TRIM_TOP;
    int      status;

    for (int comparator = 0; comparator < COMPARATORS; comparator++) {
        int32_t code = trim_code(trims, comparator);

        if (TRIM_TOP - code < reach_up)
            reach_up = TRIM_TOP - code;
        if (code < reach_down)
            reach_down = code;
    }

    edges->low   = 0;
    edges->high  = 0;
    edges->valid = 0;

    status = test_codes(session, boost, h1);
    if (status <= 0)
        return status;

    status = shift_edge(session, boost, reach_up, 1, &edges->high);
    if (status < 0)
        return status;
    status = shift_edge(session, boost, reach_down, -1, &edges->low);
    if (status < 0)
        return status;

    edges->valid = 1;
    return TRAIN_OK;
}

// At least the reference's shifts error-free at this h1
static int covers(struct session *session, int boost, int h1,
                  const struct edges *reference)
{
    int status = set_codes(session, boost, h1);

    if (status < 0)
        return status;
    status = test_shift(session, boost, reference->high);
    if (status <= 0 || reference->low == reference->high)
        return status;
    return test_shift(session, boost, reference->low);
}

// h1 of a range clipped at code 0: centre of the codes with the widest
// common shift. Rail-bound shifts tie, so the centre of the tie is taken.
static int plateau(struct session *session, int boost, struct range *range)
{
    int32_t      codes[TRAIN_PLATEAU_POINTS];
    struct edges edges[TRAIN_PLATEAU_POINTS];
    int32_t      widths[TRAIN_PLATEAU_POINTS];
    int32_t      top = range->high;
    int          points = top + 1 < TRAIN_PLATEAU_POINTS ? top + 1 : TRAIN_PLATEAU_POINTS;
    int32_t      widest = -1;
    int          first = -1;
    int          last = -1;
    int          status;

    // grid over the range
    for (int point = 0; point < points; point++) {
        codes[point] = point * top / (points - 1);
        status = shift_edges(session, boost, codes[point], &edges[point]);
        if (status < 0)
            return status;
        widths[point] = edges[point].valid ? edges[point].high - edges[point].low : -1;
        if (widths[point] > widest)
            widest = widths[point];
    }
    if (widest < 0) {
        trace_row(session, boost, -1, -1, -1);
        return TRAIN_OK;
    }
    for (int point = 0; point < points; point++) {
        if (widths[point] == widest) {
            if (first < 0)
                first = point;
            last = point;
        }
    }

    // ends of the tie by bisection
    int32_t left = codes[first];
    int32_t right = codes[last];

    if (first > 0) {
        int32_t fail = codes[first - 1];

        while (left - fail > 1) {
            int32_t middle = (left + fail) / 2;

            status = covers(session, boost, middle, &edges[first]);
            if (status < 0)
                return status;
            if (status)
                left = middle;
            else
                fail = middle;
        }
    }
    if (last < points - 1) {
        int32_t fail = codes[last + 1];

        while (fail - right > 1) {
            int32_t middle = (right + fail) / 2;

            status = covers(session, boost, middle, &edges[first]);
            if (status < 0)
                return status;
            if (status)
                right = middle;
            else
                fail = middle;
        }
    }

    // The clip at code 0 hides the low edge, so the score is twice the
    // distance from the centre to the high edge.
    range->h1    = (left + right) / 2;
    range->score = 2 * (top - range->h1);
    if ((uint32_t)range->row < session->result->trace_length)
        session->result->trace[range->row][3] = range->score;
    trace_row(session, boost, left, right, widest);
    return TRAIN_OK;
}

// ------------------------------------------------------------------
// Training
// ------------------------------------------------------------------

static int train(struct session *session)
{
    struct train_result *result = session->result;
    struct range         ranges[BOOSTS];
    int                  searched[BOOSTS] = {0};
    int32_t              best = -1;
    int                  chosen = -1;
    int                  status;

    // checker on, codes of calibration
    session->control = (session->read(TRAIN_CONTROL) & TRAIN_CONTROL_PRBS31) | TRAIN_CONTROL_CHECKER;
    session->write(TRAIN_CONTROL, session->control);
    for (int boost = 0; boost < BOOSTS; boost++) {
        uint32_t trims = session->read(TRAIN_TRIM_TABLE(boost));

        if (trims & ~TRAIN_TRIM_MASK)
            return TRAIN_REGISTER_FAULT;
        session->table[boost] = trims;
    }

    // h1 range of every boost
    for (int boost = 0; boost < BOOSTS; boost++) {
        status = h1_range(session, boost, &ranges[boost]);
        if (status < 0)
            return status;
        if (ranges[boost].score > best)
            best = ranges[boost].score;
    }

    // Clipped ranges, highest bound first: a clipped range scores at most
    // twice its high edge, so one whose bound is under the best is skipped.
    for (int round = 0; round < BOOSTS; round++) {
        int next = -1;

        for (int boost = 0; boost < BOOSTS; boost++) {
            if (ranges[boost].clipped && !searched[boost]
                && (next < 0 || ranges[boost].high > ranges[next].high))
                next = boost;
        }
        if (next < 0 || 2 * ranges[next].high < best)
            break;

        searched[next] = 1;
        status = plateau(session, next, &ranges[next]);
        if (status < 0)
            return status;
        if (ranges[next].score > best)
            best = ranges[next].score;
    }

    // best score, lowest boost on a tie
    for (int boost = 0; boost < BOOSTS; boost++) {
        if (ranges[boost].score >= 0 && (chosen < 0 || ranges[boost].score > ranges[chosen].score))
            chosen = boost;
    }
    if (chosen < 0)
        return TRAIN_NO_EYE;

    // verify and measure the chosen codes
    struct edges edges;

    status = shift_edges(session, chosen, ranges[chosen].h1, &edges);
    if (status < 0)
        return status;
    if (!edges.valid)
        return TRAIN_UNVERIFIED;
    result->trim_shift = edges.high - edges.low;

    // chosen codes, calibrated trims
    status = set_codes(session, chosen, ranges[chosen].h1);
    if (status < 0)
        return status;
    status = set_shift(session, chosen, 0);
    if (status < 0)
        return status;
    result->boost = (uint32_t)chosen;
    result->h1    = (uint32_t)ranges[chosen].h1;

    session->write(TRAIN_CONTROL, session->control | TRAIN_CONTROL_DONE);
    session->write(TRAIN_CONTROL, session->control | TRAIN_CONTROL_CLEAR);
    if ((session->read(TRAIN_STATUS) & TRAIN_STATE_MASK) != TRAIN_STATE_RUN)
        return TRAIN_REGISTER_FAULT;
    return TRAIN_OK;
}

int train_run(train_read_fn read, train_write_fn write, train_wait_fn wait,
              struct train_result *result)
{
    struct session session;
    int            status;

    if (result == NULL)
        return TRAIN_ARGUMENT;
    memset(result, 0, sizeof *result);
    if (read == NULL || write == NULL || wait == NULL) {
        result->status = TRAIN_ARGUMENT;
        return TRAIN_ARGUMENT;
    }

    memset(&session, 0, sizeof session);
    session.read   = read;
    session.write  = write;
    session.wait   = wait;
    session.result = result;

    // Nothing is written unless the logic is there and waits in train.
    if (read(TRAIN_ID) != TRAIN_ID_VALUE) {
        result->status = TRAIN_REGISTER_FAULT;
        return TRAIN_REGISTER_FAULT;
    }
    if ((read(TRAIN_STATUS) & TRAIN_STATE_MASK) != TRAIN_STATE_TRAIN) {
        result->status = TRAIN_NOT_READY;
        return TRAIN_NOT_READY;
    }

    status = train(&session);
    if (status < 0)
        session.write(TRAIN_CONTROL, session.control | TRAIN_CONTROL_FAIL);
    result->status = status;
    return status;
}
