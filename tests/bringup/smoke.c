/* Bring-up library smoke test */
#include <stdio.h>
#include <string.h>

#include "chobrel_bringup.h"

/* A register block whose sequencer moves one state every few status reads */
typedef struct {
    uint32_t control;
    uint32_t state;
    uint32_t reads_in_state;
    uint32_t flags;
    uint32_t start_delay;
    int search_fails;
    int stuck;
    int bus_error;
    unsigned accesses;
    unsigned starts;
} fake_block;

/* The status crosses late, so a start shows only after two more reads */
static void advance(fake_block *block)
{
    if (block->start_delay != 0) {
        if (--block->start_delay == 0) {
            block->state = CHOBREL_STATE_BIAS;
            block->reads_in_state = 0;
            block->flags &= ~(CHOBREL_FLAG_SEARCH_FAILED | CHOBREL_FLAG_START_FAILED);
        }
        return;
    }
    if (block->stuck || ++block->reads_in_state < 3)
        return;
    block->reads_in_state = 0;
    if (block->state >= 1 && block->state < 10) {
        if (block->state == 5 && block->search_fails) {
            block->state = CHOBREL_STATE_SEARCH_FAILED;
            block->flags |= CHOBREL_FLAG_SEARCH_FAILED;
        } else {
            block->state++;
        }
    }
}

static int read_word(void *context, uint32_t address, uint32_t *value)
{
    fake_block *block = (fake_block *)context;
    block->accesses++;
    if (block->bus_error)
        return 1;
    if (address == CHOBREL_CONTROL) {
        *value = block->control;
    } else if (address == CHOBREL_STATUS) {
        *value = block->state << 8 | block->flags | (block->state == CHOBREL_STATE_LOCKED);
        advance(block);
    } else {
        *value = address == CHOBREL_RESULT ? (16u << 8 | 17u) : 0;
    }
    return 0;
}

static int write_word(void *context, uint32_t address, uint32_t value)
{
    fake_block *block = (fake_block *)context;
    block->accesses++;
    if (block->bus_error)
        return 1;
    if (address == CHOBREL_CONTROL) {
        block->control = value & ~3u;
        if (value & 1u) {
            block->starts++;
            block->start_delay = 2;
        }
    } else if (address == CHOBREL_STATUS) {
        block->flags &= ~(value & 0x38u);
    }
    return 0;
}

static int failures;

static void expect(int condition, const char *what)
{
    printf("%s: %s\n", condition ? "pass" : "FAIL", what);
    if (!condition)
        failures++;
}

int main(void)
{
    fake_block block;
    chobrel_device device;
    chobrel_lock_info info;

    /* Refuse bad arguments before any access */
    memset(&block, 0, sizeof block);
    block.control = 14u << 4;
    block.state = CHOBREL_STATE_SEARCH_FAILED;
    expect(chobrel_open(NULL, read_word, write_word, &block) == CHOBREL_BAD_ARGUMENT, "open refuses a null device");
    expect(chobrel_open(&device, NULL, write_word, &block) == CHOBREL_BAD_ARGUMENT, "open refuses a null read");
    expect(chobrel_open(&device, read_word, write_word, &block) == CHOBREL_OK, "open");
    expect(chobrel_start(&device, 11, 0, &info) == CHOBREL_BAD_ARGUMENT, "start refuses ratio 11");
    expect(chobrel_start(&device, 17, 0, &info) == CHOBREL_BAD_ARGUMENT, "start refuses ratio 17");
    expect(chobrel_program_ratio(&device, 0) == CHOBREL_BAD_ARGUMENT, "program refuses ratio 0");
    expect(chobrel_read_status(&device, NULL) == CHOBREL_BAD_ARGUMENT, "read_status refuses a null info");
    expect(block.accesses == 0, "no access by a refused call");

    /* Start and lock, skipping the stale search_failed state */
    expect(chobrel_start(&device, 15, 0, &info) == CHOBREL_OK, "start locks");
    expect(info.lock == 1 && info.state == CHOBREL_STATE_LOCKED && info.band == 17 && info.trim == 16,
           "lock info after start");
    expect((block.control >> 4 & 0x1Fu) == 15 && block.starts == 1, "ratio 15 written with one start");

    /* Report a failed search, and retry it once on request */
    block.search_fails = 1;
    expect(chobrel_start(&device, 16, 0, &info) == CHOBREL_SEARCH_FAILED && device.starts == 1,
           "failed search reported after one start");
    expect(chobrel_start(&device, 16, 1, &info) == CHOBREL_SEARCH_FAILED && device.starts == 2,
           "failed search retried once");
    expect(info.flags & CHOBREL_FLAG_SEARCH_FAILED, "search_failed flag in the info");
    block.search_fails = 0;

    /* Stop at the poll limit */
    block.stuck = 1;
    expect(chobrel_set_poll_limit(&device, 40) == CHOBREL_OK, "poll limit of 40");
    expect(chobrel_start(&device, 13, 0, &info) == CHOBREL_TIMEOUT && device.polls == 40, "time-out after 40 polls");
    block.stuck = 0;

    /* Pass a bus error on */
    block.bus_error = 1;
    expect(chobrel_check(&device, &info) == CHOBREL_BUS_ERROR, "bus error from a read");
    block.bus_error = 0;

    expect(strcmp(chobrel_status_text(CHOBREL_LOSS_OF_LOCK), "loss of lock") == 0, "status text");
    expect(strcmp(chobrel_state_text(CHOBREL_STATE_WAIT_REFERENCE), "wait_reference") == 0, "state text");
    expect(strcmp(chobrel_status_text((chobrel_status)99), "unknown status") == 0, "unknown status text");

    printf("smoke_failures = %d\n", failures);
    return failures != 0;
}
