"""Behavioural model of the LNVGA, fitted from block runs at each corner."""
