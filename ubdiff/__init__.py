"""Dual-rail clocked LVDCSL cells for IHP SG13G2."""
