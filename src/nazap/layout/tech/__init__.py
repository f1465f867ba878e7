"""nazap's own laygo2 technology for SKY130: layers, via templates, placement and routing grids."""
