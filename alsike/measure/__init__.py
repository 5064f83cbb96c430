"""Static noise margin, write margin and the noise-source comparison."""
