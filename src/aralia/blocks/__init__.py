from .tfs_pixel import PixelSizes, TfsPixel
from .tfs_pixel_gen1 import TfsPixelGen1

BLOCKS = {"tfs_pixel": TfsPixel, "tfs_pixel_gen1": TfsPixelGen1}

__all__ = ["BLOCKS", "PixelSizes", "TfsPixel", "TfsPixelGen1"]
