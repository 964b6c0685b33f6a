"""The kits that abbrix knows. A kit is one dataclass, and nothing else differs between kits."""

from .. import AbbrixError
from .base import Kit
from .sg13g2 import SG13G2

KITS = {kit.name: kit for kit in (SG13G2,)}


def get(name: str) -> Kit:
    if name not in KITS:
        raise AbbrixError(f"unknown kit {name!r}; abbrix knows {', '.join(sorted(KITS))}")
    return KITS[name]
