/* Chobrel bring-up library */
#include "chobrel_bringup.h"

#include <stddef.h>

#define CONTROL_START (1u << 0)
#define CONTROL_STOP (1u << 1)
#define CONTROL_RATIO_SHIFT 4
#define CONTROL_RATIO_MASK (0x1Fu << CONTROL_RATIO_SHIFT)
#define STATUS_STATE_SHIFT 8
#define STATUS_STATE_MASK 0xFu
#define STATUS_FLAGS 0x3Fu
#define STICKY_FLAGS (CHOBREL_FLAG_REFERENCE_LOST | CHOBREL_FLAG_LOSS_OF_LOCK | CHOBREL_FLAG_RATIO_ERROR)
#define COUNT_MASK 0xFFFu

static const char *const status_texts[] = {
    "ok",
    "bad argument, no register was accessed",
    "bus error",
    "poll limit reached",
    "not locked",
    "band search failed, the target lies outside the bands",
    "start failed after the retries of CONTROL.retry",
    "loss of lock",
    "reference lost",
    "ratio refused by the register block",
};

static const char *const state_texts[] = {
    "idle", "bias", "search", "select", "gain_low", "gain_high", "trim", "pull_in",
    "capture", "confirm", "locked", "wait_reference", "search_failed", "start_failed",
};

const char *chobrel_status_text(chobrel_status status)
{
    if ((unsigned)status < sizeof status_texts / sizeof status_texts[0])
        return status_texts[status];
    return "unknown status";
}

const char *chobrel_state_text(uint32_t state)
{
    if (state < sizeof state_texts / sizeof state_texts[0])
        return state_texts[state];
    return "unknown state";
}

static int ready(const chobrel_device *device)
{
    return device != NULL && device->read != NULL && device->write != NULL && device->poll_limit != 0;
}

static int valid_ratio(uint32_t ratio)
{
    return ratio >= CHOBREL_RATIO_MIN && ratio <= CHOBREL_RATIO_MAX;
}

static uint32_t state_of(uint32_t status)
{
    return status >> STATUS_STATE_SHIFT & STATUS_STATE_MASK;
}

static chobrel_status read_register(chobrel_device *device, uint32_t address, uint32_t *value)
{
    return device->read(device->context, address, value) == 0 ? CHOBREL_OK : CHOBREL_BUS_ERROR;
}

static chobrel_status write_register(chobrel_device *device, uint32_t address, uint32_t value)
{
    return device->write(device->context, address, value) == 0 ? CHOBREL_OK : CHOBREL_BUS_ERROR;
}

static void show(uint32_t status, chobrel_lock_info *info)
{
    if (info == NULL)
        return;
    info->lock = status & CHOBREL_FLAG_LOCK;
    info->state = state_of(status);
    info->flags = status & STATUS_FLAGS & ~CHOBREL_FLAG_LOCK;
}

/* Read STATUS once against the call's poll limit */
static chobrel_status poll(chobrel_device *device, uint32_t *status)
{
    if (device->polls >= device->poll_limit)
        return CHOBREL_TIMEOUT;
    device->polls++;
    return read_register(device, CHOBREL_STATUS, status);
}

/* A poll limit reached while the reference is missing is reported as the missing reference */
static chobrel_status timed_out(uint32_t status)
{
    if (status & CHOBREL_FLAG_REFERENCE_LOST || state_of(status) == CHOBREL_STATE_WAIT_REFERENCE)
        return CHOBREL_REFERENCE_LOST;
    return CHOBREL_TIMEOUT;
}

static int stopped(uint32_t state)
{
    return state == CHOBREL_STATE_IDLE || state == CHOBREL_STATE_SEARCH_FAILED
           || state == CHOBREL_STATE_START_FAILED;
}

/* Poll until the sequence locks or stops */
static chobrel_status await_lock(chobrel_device *device, uint32_t *status)
{
    for (;;) {
        chobrel_status result = poll(device, status);
        if (result == CHOBREL_TIMEOUT)
            return timed_out(*status);
        if (result != CHOBREL_OK)
            return result;

        switch (state_of(*status)) {
        case CHOBREL_STATE_LOCKED:
            if (*status & CHOBREL_FLAG_LOCK)
                return CHOBREL_OK;
            break;
        case CHOBREL_STATE_SEARCH_FAILED:
            return CHOBREL_SEARCH_FAILED;
        case CHOBREL_STATE_START_FAILED:
            return CHOBREL_START_FAILED;
        case CHOBREL_STATE_IDLE:
            return CHOBREL_NOT_LOCKED;
        default:
            break;
        }
    }
}

/* Poll until the state reads from bias up to highest, or a stopped state when stop_too is set */
static chobrel_status await_running(chobrel_device *device, uint32_t *status, uint32_t highest, int stop_too)
{
    for (;;) {
        chobrel_status result = poll(device, status);
        if (result == CHOBREL_TIMEOUT)
            return timed_out(*status);
        if (result != CHOBREL_OK)
            return result;
        uint32_t state = state_of(*status);
        if (state >= CHOBREL_STATE_BIAS && state <= highest)
            return CHOBREL_OK;
        if (stop_too && stopped(state))
            return CHOBREL_OK;
    }
}

/* Write start, wait until the sequencer shows it taken, then wait for lock.
   The status crosses from the reference domain a few cycles late, so a read
   just after the write can still show the state before the start. Only the
   first three states count as taken, because an earlier sequence that was
   about to lock could otherwise be read as the new one. */
static chobrel_status run_start(chobrel_device *device, uint32_t control, uint32_t *status)
{
    chobrel_status result = write_register(device, CHOBREL_CONTROL, control | CONTROL_START);
    if (result != CHOBREL_OK)
        return result;
    device->starts++;

    result = await_running(device, status, CHOBREL_STATE_SELECT, 0);
    if (result != CHOBREL_OK)
        return result;
    return await_lock(device, status);
}

static chobrel_status finish(chobrel_device *device, chobrel_status result, uint32_t status,
                             chobrel_lock_info *info)
{
    if (info == NULL || result == CHOBREL_BUS_ERROR)
        return result;
    chobrel_status read = chobrel_read_status(device, info);
    if (read != CHOBREL_OK)
        return read;
    show(status, info);
    return result;
}

chobrel_status chobrel_open(chobrel_device *device, chobrel_read_word read, chobrel_write_word write,
                            void *context)
{
    if (device == NULL || read == NULL || write == NULL)
        return CHOBREL_BAD_ARGUMENT;
    device->read = read;
    device->write = write;
    device->context = context;
    device->poll_limit = CHOBREL_POLL_LIMIT_DEFAULT;
    device->ratio = 0;
    device->polls = 0;
    device->starts = 0;
    return CHOBREL_OK;
}

chobrel_status chobrel_set_poll_limit(chobrel_device *device, uint32_t polls)
{
    if (!ready(device) || polls == 0)
        return CHOBREL_BAD_ARGUMENT;
    device->poll_limit = polls;
    return CHOBREL_OK;
}

chobrel_status chobrel_program_ratio(chobrel_device *device, uint32_t ratio)
{
    if (!ready(device) || !valid_ratio(ratio))
        return CHOBREL_BAD_ARGUMENT;
    device->polls = 0;
    device->starts = 0;

    /* Keep the other fields and write no command */
    uint32_t control;
    chobrel_status result = read_register(device, CHOBREL_CONTROL, &control);
    if (result != CHOBREL_OK)
        return result;
    control = (control & ~(CONTROL_START | CONTROL_STOP | CONTROL_RATIO_MASK)) | ratio << CONTROL_RATIO_SHIFT;
    result = write_register(device, CHOBREL_CONTROL, control);
    if (result != CHOBREL_OK)
        return result;

    /* Check that the register block took the ratio */
    result = read_register(device, CHOBREL_CONTROL, &control);
    if (result != CHOBREL_OK)
        return result;
    if ((control & CONTROL_RATIO_MASK) >> CONTROL_RATIO_SHIFT != ratio)
        return CHOBREL_RATIO_REFUSED;
    device->ratio = ratio;
    return CHOBREL_OK;
}

chobrel_status chobrel_start(chobrel_device *device, uint32_t ratio, int retry_search, chobrel_lock_info *info)
{
    if (!ready(device) || !valid_ratio(ratio) || (retry_search != 0 && retry_search != 1))
        return CHOBREL_BAD_ARGUMENT;
    device->polls = 0;
    device->starts = 0;

    /* Clear flags left from an earlier run */
    chobrel_status result = write_register(device, CHOBREL_STATUS, STICKY_FLAGS);
    if (result != CHOBREL_OK)
        return result;

    uint32_t control;
    result = read_register(device, CHOBREL_CONTROL, &control);
    if (result != CHOBREL_OK)
        return result;
    control = (control & ~(CONTROL_START | CONTROL_STOP | CONTROL_RATIO_MASK)) | ratio << CONTROL_RATIO_SHIFT;
    device->ratio = ratio;

    /* Start, and once more after a failed search when asked */
    uint32_t status = 0;
    result = run_start(device, control, &status);
    if (result == CHOBREL_SEARCH_FAILED && retry_search)
        result = run_start(device, control, &status);
    return finish(device, result, status, info);
}

chobrel_status chobrel_stop(chobrel_device *device)
{
    if (!ready(device))
        return CHOBREL_BAD_ARGUMENT;
    device->polls = 0;
    device->starts = 0;

    uint32_t control;
    chobrel_status result = read_register(device, CHOBREL_CONTROL, &control);
    if (result != CHOBREL_OK)
        return result;
    return write_register(device, CHOBREL_CONTROL, (control & ~CONTROL_START) | CONTROL_STOP);
}

chobrel_status chobrel_read_status(chobrel_device *device, chobrel_lock_info *info)
{
    if (!ready(device) || info == NULL)
        return CHOBREL_BAD_ARGUMENT;

    uint32_t status, result_word, gain, finals;
    chobrel_status result = read_register(device, CHOBREL_STATUS, &status);
    if (result == CHOBREL_OK)
        result = read_register(device, CHOBREL_RESULT, &result_word);
    if (result == CHOBREL_OK)
        result = read_register(device, CHOBREL_GAIN_COUNTS, &gain);
    if (result == CHOBREL_OK)
        result = read_register(device, CHOBREL_BAND_COUNTS, &finals);
    if (result != CHOBREL_OK)
        return result;

    show(status, info);
    info->band = result_word & 0x1Fu;
    info->trim = result_word >> 8 & 0x1Fu;
    info->count_low = gain & COUNT_MASK;
    info->count_high = gain >> 16 & COUNT_MASK;
    info->count_band = finals & COUNT_MASK;
    info->count_upper = finals >> 16 & COUNT_MASK;
    return CHOBREL_OK;
}

/* Classify one read of STATUS, the missing reference first */
static chobrel_status classify(uint32_t status)
{
    uint32_t state = state_of(status);
    if (status & CHOBREL_FLAG_REFERENCE_LOST || state == CHOBREL_STATE_WAIT_REFERENCE)
        return CHOBREL_REFERENCE_LOST;
    if (status & CHOBREL_FLAG_LOSS_OF_LOCK)
        return CHOBREL_LOSS_OF_LOCK;
    if (state == CHOBREL_STATE_SEARCH_FAILED)
        return CHOBREL_SEARCH_FAILED;
    if (state == CHOBREL_STATE_START_FAILED)
        return CHOBREL_START_FAILED;
    if (!(status & CHOBREL_FLAG_LOCK))
        return CHOBREL_NOT_LOCKED;
    return CHOBREL_OK;
}

chobrel_status chobrel_check(chobrel_device *device, chobrel_lock_info *info)
{
    if (!ready(device))
        return CHOBREL_BAD_ARGUMENT;
    device->polls = 0;
    device->starts = 0;

    uint32_t status;
    chobrel_status result = poll(device, &status);
    if (result != CHOBREL_OK)
        return result;
    show(status, info);
    return classify(status);
}

chobrel_status chobrel_hold(chobrel_device *device, uint32_t polls, chobrel_lock_info *info)
{
    if (!ready(device) || polls == 0)
        return CHOBREL_BAD_ARGUMENT;
    device->polls = 0;
    device->starts = 0;

    uint32_t status;
    for (uint32_t count = 0; count < polls; count++) {
        chobrel_status result = read_register(device, CHOBREL_STATUS, &status);
        if (result != CHOBREL_OK)
            return result;
        device->polls++;
        show(status, info);
        result = classify(status);
        if (result != CHOBREL_OK)
            return result;
    }
    return CHOBREL_OK;
}

/* Restart when the logic has stopped, or else follow the restart it made itself */
static chobrel_status follow_restart(chobrel_device *device, uint32_t status, uint32_t *last)
{
    *last = status;
    if (!stopped(state_of(status)))
        return await_lock(device, last);
    if (!valid_ratio(device->ratio))
        return CHOBREL_NOT_LOCKED;

    uint32_t control;
    chobrel_status result = read_register(device, CHOBREL_CONTROL, &control);
    if (result != CHOBREL_OK)
        return result;
    control = (control & ~(CONTROL_START | CONTROL_STOP | CONTROL_RATIO_MASK))
              | device->ratio << CONTROL_RATIO_SHIFT;
    return run_start(device, control, last);
}

chobrel_status chobrel_relock(chobrel_device *device, chobrel_lock_info *info)
{
    if (!ready(device))
        return CHOBREL_BAD_ARGUMENT;
    device->polls = 0;
    device->starts = 0;

    /* Clear the flag, then follow the new band search */
    chobrel_status result = write_register(device, CHOBREL_STATUS, CHOBREL_FLAG_LOSS_OF_LOCK);
    if (result != CHOBREL_OK)
        return result;
    uint32_t status;
    result = poll(device, &status);
    if (result == CHOBREL_TIMEOUT)
        return CHOBREL_TIMEOUT;
    if (result != CHOBREL_OK)
        return result;
    uint32_t last;
    result = follow_restart(device, status, &last);
    return finish(device, result, last, info);
}

chobrel_status chobrel_await_reference(chobrel_device *device, chobrel_lock_info *info)
{
    if (!ready(device))
        return CHOBREL_BAD_ARGUMENT;
    device->polls = 0;
    device->starts = 0;

    /* Clear ref_lost until it stays clear, which it does only once the watchdog sees the reference */
    uint32_t status = 0;
    int missing_seen = 0;
    for (;;) {
        chobrel_status result = poll(device, &status);
        if (result == CHOBREL_TIMEOUT)
            return finish(device, CHOBREL_REFERENCE_LOST, status, info);
        if (result != CHOBREL_OK)
            return result;
        if (state_of(status) == CHOBREL_STATE_WAIT_REFERENCE) {
            missing_seen = 1;
            continue;
        }
        if (!(status & CHOBREL_FLAG_REFERENCE_LOST))
            break;
        result = write_register(device, CHOBREL_STATUS, CHOBREL_FLAG_REFERENCE_LOST);
        if (result != CHOBREL_OK)
            return result;
    }

    /* The state published just before the reference stopped can arrive after the watchdog
       has cleared, so wait for the logic's own restart before taking a lock as new */
    chobrel_status result = CHOBREL_OK;
    if (missing_seen && state_of(status) == CHOBREL_STATE_LOCKED)
        result = await_running(device, &status, CHOBREL_STATE_CONFIRM, 1);
    uint32_t last = status;
    if (result == CHOBREL_OK)
        result = follow_restart(device, status, &last);
    return finish(device, result, last, info);
}
