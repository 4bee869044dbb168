#include <pthread.h>
#include <stdio.h>
#include <stdlib.h>

#include "clockgen.h"
#include "bringup_sim.h"

/* The test program runs in its own thread. Each operation is posted here and the program waits until the bus
   master completes it, while the simulation waits for the next operation, so the two alternate strictly and a
   run is deterministic. */

enum { IDLE, POSTED, TAKEN, COMPLETED };

static pthread_mutex_t box_lock = PTHREAD_MUTEX_INITIALIZER;
static pthread_cond_t box_changed = PTHREAD_COND_INITIALIZER;
static int box_state = IDLE;
static int box_op;
static uint32_t box_address;
static uint32_t box_data;
static uint32_t box_result;
static uint32_t box_cycle;
static unsigned program_plan;

/* program side */
static uint32_t request(int op, uint32_t address, uint32_t data)
{
    uint32_t result;

    pthread_mutex_lock(&box_lock);
    box_op = op;
    box_address = address;
    box_data = data;
    box_state = POSTED;
    pthread_cond_broadcast(&box_changed);
    if (op == BRINGUP_OP_DONE) {
        pthread_mutex_unlock(&box_lock);
        return 0;
    }
    while (box_state != COMPLETED)
        pthread_cond_wait(&box_changed, &box_lock);
    box_state = IDLE;
    result = box_result;
    pthread_mutex_unlock(&box_lock);
    return result;
}

uint32_t clockgen_read(uint32_t offset)
{
    return request(BRINGUP_OP_READ, offset, 0u);
}

void clockgen_write(uint32_t offset, uint32_t value)
{
    request(BRINGUP_OP_WRITE, offset, value);
}

void clockgen_wait_cycles(uint32_t cycles)
{
    request(BRINGUP_OP_WAIT, 0u, cycles);
}

void bringup_mark(unsigned id)
{
    request(BRINGUP_OP_MARK, 0u, id);
}

uint32_t bringup_cycle(void)
{
    uint32_t cycle;

    pthread_mutex_lock(&box_lock);
    cycle = box_cycle;
    pthread_mutex_unlock(&box_lock);
    return cycle;
}

static void *program(void *unused)
{
    unsigned failures;

    (void)unused;
    failures = bringup_main(program_plan);
    fflush(stdout);
    request(BRINGUP_OP_DONE, 0u, failures);
    return NULL;
}

/* simulation side */
void bringup_begin(int plan)
{
    static int started;
    pthread_t thread;

    /* one program a process: a second reset of the bus master would find the mailbox mid-operation */
    if (started++) {
        fprintf(stderr, "bringup: the bus master was reset after the program started\n");
        exit(1);
    }
    program_plan = (unsigned)plan;
    if (pthread_create(&thread, NULL, program, NULL) != 0) {
        fprintf(stderr, "bringup: cannot start the program thread\n");
        exit(1);
    }
    pthread_detach(thread);
}

/* completes the operation in hand with its result, then waits for the next */
void bringup_exchange(int cycle, int result, int *op, int *address, int *data)
{
    pthread_mutex_lock(&box_lock);
    box_cycle = (uint32_t)cycle;
    if (box_state == TAKEN) {
        box_result = (uint32_t)result;
        box_state = COMPLETED;
        pthread_cond_broadcast(&box_changed);
    }
    while (box_state != POSTED)
        pthread_cond_wait(&box_changed, &box_lock);
    box_state = TAKEN;
    *op = box_op;
    *address = (int)box_address;
    *data = (int)box_data;
    if (box_op == BRINGUP_OP_DONE)
        box_state = IDLE;
    pthread_mutex_unlock(&box_lock);
}
