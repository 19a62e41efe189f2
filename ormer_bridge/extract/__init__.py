"""Composed extraction of cells that Magic cannot extract whole."""
