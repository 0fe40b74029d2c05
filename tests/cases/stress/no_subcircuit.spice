{"modules": {"seq": {"cells": {}}}}
