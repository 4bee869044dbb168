#ifndef BRINGUP_SIM_H
#define BRINGUP_SIM_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* operations handed to the bus master, numbered as in its localparams */
#define BRINGUP_OP_READ  1
#define BRINGUP_OP_WRITE 2
#define BRINGUP_OP_WAIT  3
#define BRINGUP_OP_MARK  4
#define BRINGUP_OP_DONE  5

/* plan bits: which cases the test program runs */
#define BRINGUP_PLAN_LOCK        1u
#define BRINGUP_PLAN_UNREACHABLE 2u
#define BRINGUP_PLAN_DEAD        4u

/* cases, as the bench sees them on the bus master's mark */
#define BRINGUP_CASE_LOCK        1u
#define BRINGUP_CASE_ILLEGAL_N   2u
#define BRINGUP_CASE_UNREACHABLE 3u
#define BRINGUP_CASE_DEAD        4u
#define BRINGUP_CASE_DEAD_SLOW   5u

/* for the test program */
uint32_t bringup_cycle(void);
void bringup_mark(unsigned id);
unsigned bringup_main(unsigned plan);

/* DPI, called by the bus master */
void bringup_begin(int plan);
void bringup_exchange(int cycle, int result, int *op, int *address, int *data);

#ifdef __cplusplus
}
#endif

#endif
