from .kit import KitError, RuleError, load_kit

__all__ = ["KitError", "RuleError", "load_kit"]
