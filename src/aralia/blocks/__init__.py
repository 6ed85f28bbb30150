from .sram_bitcell import BitcellSizes, SramBitcell
from .tfs_pixel import PixelSizes, TfsPixel
from .tfs_pixel_gen1 import TfsPixelGen1
from .ts_sram import TsSram

BLOCKS = {"tfs_pixel": TfsPixel, "tfs_pixel_gen1": TfsPixelGen1, "sram_bitcell": SramBitcell, "ts_sram8x8": TsSram}

__all__ = ["BLOCKS", "BitcellSizes", "SramBitcell", "PixelSizes", "TfsPixel", "TfsPixelGen1", "TsSram"]
