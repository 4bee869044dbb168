#include <stdio.h>

#include "clockgen.h"
#include "bringup_sim.h"

/* 200 polls of 16 cycles and a read: 3600 reference cycles, against about 950 from start to locked */
#define POLL_LIMIT 200u
#define REFERENCE_US 0.02

static unsigned failures;
static unsigned cases;
static unsigned case_failures;

static void check(int condition, const char *what)
{
    if (!condition) {
        failures++;
        case_failures++;
        printf("    FAIL: %s\n", what);
    }
}

static void begin_case(unsigned id)
{
    cases++;
    case_failures = 0;
    bringup_mark(id);
}

static const char *verdict(void)
{
    return case_failures == 0 ? "pass" : "FAIL";
}

static void lock_case(void)
{
    clockgen_result result;
    uint32_t start;
    uint32_t cycles;
    uint32_t status;
    uint32_t pump;
    unsigned band;
    unsigned n;

    begin_case(BRINGUP_CASE_LOCK);
    start = bringup_cycle();
    result = clockgen_start(16u, POLL_LIMIT);
    cycles = bringup_cycle() - start;
    status = clockgen_status();
    band = clockgen_band();
    n = clockgen_divide();
    pump = clockgen_read(CLOCKGEN_PUMP);
    check(result == CLOCKGEN_OK, "clockgen_start returns ok");
    check((status & CLOCKGEN_STATUS_LOCKED) && (status & CLOCKGEN_STATUS_CAL_DONE), "STATUS reads locked and cal_done");
    check(!(status & (CLOCKGEN_STATUS_CAL_FAIL | CLOCKGEN_STATUS_BAD_N | CLOCKGEN_STATUS_LOST_LOCK | CLOCKGEN_STATUS_DRIFT)),
          "STATUS reads no cal_fail, bad_n, lost_lock or drift");
    check(n == 16u, "DIV reads back 16");
    check(pump == (16u | (16u << CLOCKGEN_PUMP_INT_SHIFT)), "PUMP reads back 16 and 16");
    printf("case 1, lock at N = 16: %s, band %u, STATUS 0x%02x, locked %u reference cycles (%.2f us) after start: %s\n",
           clockgen_result_name(result), band, (unsigned)status, (unsigned)cycles, cycles * REFERENCE_US, verdict());
}

static void illegal_case(void)
{
    static const unsigned values[] = {7u, 20u, 40u};
    clockgen_result results[3];
    uint32_t status[3];
    unsigned kept[3];
    unsigned index;

    begin_case(BRINGUP_CASE_ILLEGAL_N);
    for (index = 0; index < 3; index++) {
        results[index] = clockgen_start(values[index], POLL_LIMIT);
        kept[index] = clockgen_divide();
        status[index] = clockgen_status();
    }
    check(results[0] == CLOCKGEN_BAD_N && results[1] == CLOCKGEN_BAD_N, "N = 7 and 20 return bad_n");
    check((status[0] & CLOCKGEN_STATUS_BAD_N) && (status[1] & CLOCKGEN_STATUS_BAD_N), "the logic sets bad_n for 7 and 20");
    check(kept[0] == 16u && kept[1] == 16u, "the logic keeps N = 16");
    /* 40 would program 8 through the five-bit field: kept at 16, the driver never wrote it */
    check(results[2] == CLOCKGEN_BAD_N && kept[2] == 16u, "N = 40 returns bad_n with N kept at 16");
    check((status[0] & status[1] & status[2] & CLOCKGEN_STATUS_LOCKED) != 0u, "the loop stays locked");
    printf("case 2, illegal N: 7 %s, 20 %s, 40 %s; N read back %u, %u, %u; STATUS 0x%02x, 0x%02x, 0x%02x: %s\n",
           clockgen_result_name(results[0]), clockgen_result_name(results[1]), clockgen_result_name(results[2]),
           kept[0], kept[1], kept[2], (unsigned)status[0], (unsigned)status[1], (unsigned)status[2], verdict());
}

static void unreachable_case(void)
{
    clockgen_result result;
    uint32_t start;
    uint32_t cycles;
    uint32_t status;
    uint32_t ctrl;
    unsigned band;

    begin_case(BRINGUP_CASE_UNREACHABLE);
    start = bringup_cycle();
    result = clockgen_start(16u, POLL_LIMIT);
    cycles = bringup_cycle() - start;
    status = clockgen_status();
    band = clockgen_band();
    check(result == CLOCKGEN_CAL_FAIL, "clockgen_start returns cal_fail");
    check((status & CLOCKGEN_STATUS_CAL_DONE) && (status & CLOCKGEN_STATUS_CAL_FAIL), "STATUS reads cal_done and cal_fail");
    check(!(status & (CLOCKGEN_STATUS_LOCKED | CLOCKGEN_STATUS_BAD_N)), "STATUS reads neither locked nor bad_n");
    clockgen_stop();
    ctrl = clockgen_read(CLOCKGEN_CTRL);
    check(!(ctrl & CLOCKGEN_CTRL_ENABLE), "clockgen_stop clears enable");
    printf("case 3, unreachable target at N = 16: %s, band %u, STATUS 0x%02x, %u reference cycles (%.2f us) after start: %s\n",
           clockgen_result_name(result), band, (unsigned)status, (unsigned)cycles, cycles * REFERENCE_US, verdict());
}

/* both pumps dead and the band 0.2 % or 0.1 % off (set by the bench on the case's mark): never ok. The polls
   span about 3600 reference cycles, over which the phase walks through the whole cycle about three times at 0.1 %. */
static void dead_case(unsigned id, const char *offset)
{
    clockgen_result result;
    uint32_t status;
    unsigned band;

    begin_case(id);
    clockgen_clear(CLOCKGEN_STATUS_STICKY);
    result = clockgen_start(16u, POLL_LIMIT);
    status = clockgen_status();
    band = clockgen_band();
    check(result == CLOCKGEN_TIMEOUT, "clockgen_start times out");
    check(!(status & CLOCKGEN_STATUS_CAL_FAIL), "the search itself succeeds");
    clockgen_stop();
    printf("case %u, a dead loop %s %% off at N = 16: %s, band %u, STATUS 0x%02x: %s\n", id, offset,
           clockgen_result_name(result), band, (unsigned)status, verdict());
}

unsigned bringup_main(unsigned plan)
{
    if (plan & BRINGUP_PLAN_LOCK) {
        lock_case();
        illegal_case();
    }
    if (plan & BRINGUP_PLAN_UNREACHABLE)
        unreachable_case();
    if (plan & BRINGUP_PLAN_DEAD) {
        dead_case(BRINGUP_CASE_DEAD, "0.2");
        dead_case(BRINGUP_CASE_DEAD_SLOW, "0.1");
    }
    if (cases == 0) {
        printf("    FAIL: the plan holds no case\n");
        failures++;
    }
    printf("bringup_failures = %u\n", failures);
    printf("bringup_cases = %u\n", cases);
    return failures;
}
