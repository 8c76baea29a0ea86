* no prim_pair at all, a test case for the pair bench
