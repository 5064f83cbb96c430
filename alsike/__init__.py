"""SKY130 layout primitives and the sram16x8 bitcell."""
