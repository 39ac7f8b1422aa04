#include "check.hpp"

#include <iostream>
#include <string>

void test_params(const std::string& cases, const std::string& scratch);
void test_blocks();
void test_loop(const std::string& cases);

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: test_model CASES_DIR SCRATCH_DIR\n";
        return 2;
    }
    test_params(argv[1], argv[2]);
    test_blocks();
    test_loop(argv[1]);
    std::cout << check::passed << " passed, " << check::failed << " failed" << std::endl;
    return check::failed > 0 ? 1 : 0;
}
