from .tfs_pixel import PixelSizes, TfsPixel

BLOCKS = {"tfs_pixel": TfsPixel}

__all__ = ["BLOCKS", "PixelSizes", "TfsPixel"]
