/* Chobrel bring-up library */
#ifndef CHOBREL_BRINGUP_H
#define CHOBREL_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* Register offsets */
#define CHOBREL_CONTROL 0x00u
#define CHOBREL_STATUS 0x04u
#define CHOBREL_RESULT 0x08u
#define CHOBREL_GAIN_COUNTS 0x0Cu
#define CHOBREL_BAND_COUNTS 0x10u
#define CHOBREL_IRQ_ENABLE 0x14u

/* STATUS flags */
#define CHOBREL_FLAG_LOCK (1u << 0)
#define CHOBREL_FLAG_SEARCH_FAILED (1u << 1)
#define CHOBREL_FLAG_START_FAILED (1u << 2)
#define CHOBREL_FLAG_REFERENCE_LOST (1u << 3)
#define CHOBREL_FLAG_LOSS_OF_LOCK (1u << 4)
#define CHOBREL_FLAG_RATIO_ERROR (1u << 5)

/* Sequencer states of STATUS.state */
#define CHOBREL_STATE_IDLE 0u
#define CHOBREL_STATE_BIAS 1u
#define CHOBREL_STATE_SEARCH 2u
#define CHOBREL_STATE_SELECT 3u
#define CHOBREL_STATE_CONFIRM 9u
#define CHOBREL_STATE_LOCKED 10u
#define CHOBREL_STATE_WAIT_REFERENCE 11u
#define CHOBREL_STATE_SEARCH_FAILED 12u
#define CHOBREL_STATE_START_FAILED 13u

#define CHOBREL_RATIO_MIN 12u
#define CHOBREL_RATIO_MAX 16u
#define CHOBREL_POLL_LIMIT_DEFAULT 100000u

typedef enum chobrel_status {
    CHOBREL_OK = 0,
    CHOBREL_BAD_ARGUMENT = 1,
    CHOBREL_BUS_ERROR = 2,
    CHOBREL_TIMEOUT = 3,
    CHOBREL_NOT_LOCKED = 4,
    CHOBREL_SEARCH_FAILED = 5,
    CHOBREL_START_FAILED = 6,
    CHOBREL_LOSS_OF_LOCK = 7,
    CHOBREL_REFERENCE_LOST = 8,
    CHOBREL_RATIO_REFUSED = 9
} chobrel_status;

/* Bus access: return zero when the access completed, anything else for a bus error */
typedef int (*chobrel_read_word)(void *context, uint32_t address, uint32_t *value);
typedef int (*chobrel_write_word)(void *context, uint32_t address, uint32_t value);

typedef struct chobrel_device {
    chobrel_read_word read;
    chobrel_write_word write;
    void *context;
    uint32_t poll_limit;
    uint32_t ratio;
    uint32_t polls;
    uint32_t starts;
} chobrel_device;

typedef struct chobrel_lock_info {
    uint32_t lock;
    uint32_t state;
    uint32_t band;
    uint32_t trim;
    uint32_t flags;
    uint32_t count_low;
    uint32_t count_high;
    uint32_t count_band;
    uint32_t count_upper;
} chobrel_lock_info;

const char *chobrel_status_text(chobrel_status status);
const char *chobrel_state_text(uint32_t state);

chobrel_status chobrel_open(chobrel_device *device, chobrel_read_word read, chobrel_write_word write,
                            void *context);
chobrel_status chobrel_set_poll_limit(chobrel_device *device, uint32_t polls);
chobrel_status chobrel_program_ratio(chobrel_device *device, uint32_t ratio);
chobrel_status chobrel_start(chobrel_device *device, uint32_t ratio, int retry_search,
                             chobrel_lock_info *info);
chobrel_status chobrel_stop(chobrel_device *device);
chobrel_status chobrel_read_status(chobrel_device *device, chobrel_lock_info *info);
chobrel_status chobrel_check(chobrel_device *device, chobrel_lock_info *info);
chobrel_status chobrel_hold(chobrel_device *device, uint32_t polls, chobrel_lock_info *info);
chobrel_status chobrel_relock(chobrel_device *device, chobrel_lock_info *info);
chobrel_status chobrel_await_reference(chobrel_device *device, chobrel_lock_info *info);

#ifdef __cplusplus
}
#endif

#endif
