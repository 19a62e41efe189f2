"""Geometric checks of built layouts, and the kit's LVS deck run on a cell."""
