#ifndef HOHLOK_ACCESS_H
#define HOHLOK_ACCESS_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* Provided by the platform: memory-mapped registers and a timer on a CPU, the
   APB master of the testbench in simulation. Offsets are in bytes. */
uint32_t reg_read32(uint32_t offset);
void reg_write32(uint32_t offset, uint32_t value);

/* reference cycles of 8 ns at the nominal 125 MHz */
void wait_ref_cycles(uint32_t cycles);
void wait_us(uint32_t us);

#ifdef __cplusplus
}
#endif

#endif
