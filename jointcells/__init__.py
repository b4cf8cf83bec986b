"""Layout primitives for IHP SG13G2 built on klayout.db and the kit's SG13_dev PCells."""

from jointcells.pdk import Kit, KitError, load_kit
from jointcells.route import Block, Pin

__all__ = ["Block", "Kit", "KitError", "Pin", "load_kit"]
