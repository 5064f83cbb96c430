"""The DOE-ILP method and the flavour study runner."""
