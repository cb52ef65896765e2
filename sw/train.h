// ------------------------------------------------------------------
// train.h: boost and h1 training over the lane registers
// ------------------------------------------------------------------
#ifndef TRAIN_H
#define TRAIN_H

#include <stdint.h>

// ------------------------------------------------------------------
// Register map
// ------------------------------------------------------------------
#define TRAIN_ID                   0x00u
#define TRAIN_CONTROL              0x04u
#define TRAIN_STATUS               0x08u
#define TRAIN_CODES                0x0Cu
#define TRAIN_TRIM                 0x10u
#define TRAIN_ERRORS               0x14u
#define TRAIN_WORDS                0x18u
#define TRAIN_TIMEOUT              0x1Cu
#define TRAIN_CAL_SAMPLES          0x20u
#define TRAIN_TRIM_TABLE(boost)    (0x40u + 4u * (uint32_t)(boost))

#define TRAIN_ID_VALUE             0x47550100u

#define TRAIN_CONTROL_START        (1u << 0)
#define TRAIN_CONTROL_PRBS31       (1u << 1)
#define TRAIN_CONTROL_CHECKER      (1u << 2)
#define TRAIN_CONTROL_FORCE        (1u << 3)
#define TRAIN_CONTROL_CLEAR        (1u << 6)
#define TRAIN_CONTROL_DONE         (1u << 7)
#define TRAIN_CONTROL_FAIL         (1u << 8)

#define TRAIN_STATE_MASK           0x7u
#define TRAIN_STATE_TRAIN          4u
#define TRAIN_STATE_RUN            5u

#define TRAIN_CODES_MASK           0x3FFu
#define TRAIN_TRIM_MASK            0x3F3F3F3Fu

// ------------------------------------------------------------------
// Limits
// ------------------------------------------------------------------
#define TRAIN_WORD_BUDGET          200000u
#define TRAIN_WINDOW_WORDS         64u
#define TRAIN_SETTLE_WORDS         4u
#define TRAIN_LOCK_WORDS           8u
#define TRAIN_COARSE_STEP          3
#define TRAIN_PLATEAU_POINTS       7
#define TRAIN_MINIMUM_CODES        3
#define TRAIN_TRACE_ROWS           256u

// ------------------------------------------------------------------
// Status
// ------------------------------------------------------------------
#define TRAIN_OK                   0
#define TRAIN_NO_EYE               (-1)
#define TRAIN_REGISTER_FAULT       (-2)
#define TRAIN_BUDGET               (-3)
#define TRAIN_NOT_READY            (-4)
#define TRAIN_UNVERIFIED           (-5)
#define TRAIN_ARGUMENT             (-6)

// ------------------------------------------------------------------
// Interface
// ------------------------------------------------------------------
typedef uint32_t (*train_read_fn)(uint32_t address);
typedef void     (*train_write_fn)(uint32_t address, uint32_t value);
typedef void     (*train_wait_fn)(uint32_t words);

// Trace rows hold boost, h1 low edge, h1 high edge and score. Each boost
// has one row for its error-free h1 range, scored in h1 codes (-1 where it
// does not count or was not searched); each boost searched by common trim
// shift adds a row for the h1 codes of its widest shift, scored in trim
// codes.
// trim_shift is the width of the error-free common trim shift at the
// chosen codes, in trim codes.
struct train_result {
    int32_t  status;
    uint32_t boost, h1, words;
    int32_t  trim_shift;
    uint32_t trace_length;
    int32_t  trace[256][4];
};

int train_run(train_read_fn read, train_write_fn write, train_wait_fn wait,
              struct train_result *result);

#endif
