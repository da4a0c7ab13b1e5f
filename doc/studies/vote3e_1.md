# Form study of vote3e_1

<!-- table begins -->
<!-- table ends -->
