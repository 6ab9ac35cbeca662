def cores(request):
    return {}


def depends(request):
    return []


def build(request, root):
    raise NotImplementedError
