"""Layout generation with laygo2 for SKY130: technology (grids, via templates), primitives, cells."""
