#ifndef CLOCKGEN_H
#define CLOCKGEN_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* register offsets */
#define CLOCKGEN_CTRL   0x00u
#define CLOCKGEN_DIV    0x04u
#define CLOCKGEN_PUMP   0x08u
#define CLOCKGEN_BAND   0x0Cu
#define CLOCKGEN_STATUS 0x10u

/* CTRL */
#define CLOCKGEN_CTRL_ENABLE     (1u << 0)
#define CLOCKGEN_CTRL_START      (1u << 1)
#define CLOCKGEN_CTRL_AUTO_RECAL (1u << 2)

/* DIV */
#define CLOCKGEN_DIV_N_MASK 0x1Fu

/* PUMP */
#define CLOCKGEN_PUMP_PROP_SHIFT 0
#define CLOCKGEN_PUMP_INT_SHIFT  8
#define CLOCKGEN_PUMP_CODE_MASK  0x1Fu

/* BAND */
#define CLOCKGEN_BAND_MASK        0x3Fu
#define CLOCKGEN_BAND_FORCE       (1u << 8)
#define CLOCKGEN_BAND_FORCE_SHIFT 16

/* STATUS
   locked sets once the loop has run 131 reference cycles after release with the divided count within one of the
   reference count and the phase check clean in every cycle. Once set, it stays set until a new search, a stop,
   a count difference of two (a slip) or the phase check failing in 8 of the last 16 cycles (a persistent phase
   fault); a lone failing cycle, such as a 1 ns phase step, leaves locked set and clk_out running. The last two
   set lost_lock, which stays set until written. clk_out runs only while locked. With auto_recal set, lost lock,
   or lo or hi while locked, starts a new search; auto_recal clears when a search that lo or hi asked for returns
   the same band, not after a lost-lock search. clockgen_start takes lock only when two polls a lock run apart
   read locked, with lost_lock cleared at the first and still clear at the second. */
#define CLOCKGEN_STATUS_LOCKED    (1u << 0)
#define CLOCKGEN_STATUS_LOST_LOCK (1u << 1)
#define CLOCKGEN_STATUS_DRIFT     (1u << 2)
#define CLOCKGEN_STATUS_CAL_DONE  (1u << 3)
#define CLOCKGEN_STATUS_CAL_FAIL  (1u << 4)
#define CLOCKGEN_STATUS_BAD_N     (1u << 5)
#define CLOCKGEN_STATUS_STICKY    (CLOCKGEN_STATUS_LOST_LOCK | CLOCKGEN_STATUS_DRIFT | CLOCKGEN_STATUS_BAD_N)

/* reference cycles between polls of STATUS */
#define CLOCKGEN_POLL_CYCLES 16u
/* reference cycles between the two polls that confirm lock: the lock detector's run */
#define CLOCKGEN_CONFIRM_CYCLES 131u

typedef enum {
    CLOCKGEN_OK = 0,
    CLOCKGEN_BAD_N = 1,
    CLOCKGEN_CAL_FAIL = 2,
    CLOCKGEN_TIMEOUT = 3
} clockgen_result;

/* platform layer, supplied by the system */
uint32_t clockgen_read(uint32_t offset);
void clockgen_write(uint32_t offset, uint32_t value);
void clockgen_wait_cycles(uint32_t cycles);

/* driver */
clockgen_result clockgen_start(unsigned n, unsigned poll_limit);
uint32_t clockgen_status(void);
unsigned clockgen_band(void);
unsigned clockgen_divide(void);
void clockgen_clear(uint32_t bits);
void clockgen_auto_recal(int on);
void clockgen_stop(void);
const char *clockgen_result_name(clockgen_result result);

#ifdef __cplusplus
}
#endif

#endif
