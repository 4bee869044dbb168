#include "clockgen.h"

/* N is judged by the logic: only a value that does not fit the field is refused here, since the logic would
   take its low five bits (40 would program 8) */
clockgen_result clockgen_start(unsigned n, unsigned poll_limit)
{
    uint32_t ctrl;
    uint32_t status;
    unsigned poll;

    if (n > CLOCKGEN_DIV_N_MASK)
        return CLOCKGEN_BAD_N;

    /* bad_n is sticky: clear it, write N, read both back */
    clockgen_write(CLOCKGEN_STATUS, CLOCKGEN_STATUS_BAD_N);
    clockgen_write(CLOCKGEN_DIV, n);
    if ((clockgen_read(CLOCKGEN_DIV) & CLOCKGEN_DIV_N_MASK) != n)
        return CLOCKGEN_BAD_N;
    if (clockgen_read(CLOCKGEN_STATUS) & CLOCKGEN_STATUS_BAD_N)
        return CLOCKGEN_BAD_N;

    /* pump codes scale with N */
    clockgen_write(CLOCKGEN_PUMP, (n << CLOCKGEN_PUMP_PROP_SHIFT) | (n << CLOCKGEN_PUMP_INT_SHIFT));

    /* band search, no forced band; auto_recal kept */
    clockgen_write(CLOCKGEN_BAND, 0u);
    ctrl = clockgen_read(CLOCKGEN_CTRL) & CLOCKGEN_CTRL_AUTO_RECAL;
    clockgen_write(CLOCKGEN_CTRL, ctrl | CLOCKGEN_CTRL_ENABLE | CLOCKGEN_CTRL_START);

    /* start clears locked and cal_fail one cycle after the write, so each poll waits before it reads. Lock counts
       only when a second poll a lock run later still reads locked, with lost_lock clear: lost_lock is cleared at
       the first locked poll and sets if locked falls in between. */
    for (poll = 0; poll < poll_limit; poll++) {
        clockgen_wait_cycles(CLOCKGEN_POLL_CYCLES);
        status = clockgen_read(CLOCKGEN_STATUS);
        if (status & CLOCKGEN_STATUS_CAL_FAIL)
            return CLOCKGEN_CAL_FAIL;
        if (!(status & CLOCKGEN_STATUS_LOCKED))
            continue;
        clockgen_write(CLOCKGEN_STATUS, CLOCKGEN_STATUS_LOST_LOCK);
        clockgen_wait_cycles(CLOCKGEN_CONFIRM_CYCLES);
        status = clockgen_read(CLOCKGEN_STATUS);
        if ((status & CLOCKGEN_STATUS_LOCKED) && !(status & CLOCKGEN_STATUS_LOST_LOCK))
            return CLOCKGEN_OK;
    }
    return CLOCKGEN_TIMEOUT;
}

uint32_t clockgen_status(void)
{
    return clockgen_read(CLOCKGEN_STATUS);
}

unsigned clockgen_band(void)
{
    return (unsigned)(clockgen_read(CLOCKGEN_BAND) & CLOCKGEN_BAND_MASK);
}

unsigned clockgen_divide(void)
{
    return (unsigned)(clockgen_read(CLOCKGEN_DIV) & CLOCKGEN_DIV_N_MASK);
}

/* sticky bits clear on a write of 1 */
void clockgen_clear(uint32_t bits)
{
    clockgen_write(CLOCKGEN_STATUS, bits & CLOCKGEN_STATUS_STICKY);
}

void clockgen_auto_recal(int on)
{
    uint32_t ctrl;

    ctrl = clockgen_read(CLOCKGEN_CTRL) & CLOCKGEN_CTRL_ENABLE;
    if (on)
        ctrl |= CLOCKGEN_CTRL_AUTO_RECAL;
    clockgen_write(CLOCKGEN_CTRL, ctrl);
}

/* enable cleared: idle, en low */
void clockgen_stop(void)
{
    clockgen_write(CLOCKGEN_CTRL, 0u);
}

const char *clockgen_result_name(clockgen_result result)
{
    switch (result) {
    case CLOCKGEN_OK:
        return "ok";
    case CLOCKGEN_BAD_N:
        return "bad_n";
    case CLOCKGEN_CAL_FAIL:
        return "cal_fail";
    case CLOCKGEN_TIMEOUT:
        return "timeout";
    }
    return "unknown";
}
