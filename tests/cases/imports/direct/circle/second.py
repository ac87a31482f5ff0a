"""Second"""

import circle.first
